`timescale 1ns / 1ps

// one input and one output vector, because d_cosim maps ports by position
// din = {cmp, en, clk}, dout = {en_sync, ready, toggle[1], toggle[0]}
module ullboost_ctrl_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);

  logic [2:0] din_held;

  // adc_bridge reports a level between its thresholds as unknown, and 0-x-1 would clock twice,
  // so each input keeps its last known level as a schmitt trigger would. din_held starts
  // unknown, so a low en at time 0 is a falling edge and clears the synchroniser.
  always @(din) begin
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (din[bit_index] === 1'b0 || din[bit_index] === 1'b1) din_held[bit_index] = din[bit_index];
  end

  ullboost_ctrl ctrl (
      .clk(din_held[0]),
      .en(din_held[1]),
      .cmp(din_held[2]),
      .toggle(dout[1:0]),
      .ready(dout[2]),
      .en_sync(dout[3])
  );

endmodule
