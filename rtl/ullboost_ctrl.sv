`timescale 1ns / 1ps

module ullboost_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [1:0] grant,
    output logic       ready,
    output logic       en_sync
);

  logic       enable_meta;
  logic [5:0] start_count;
  logic [1:0] start_step;
  logic [1:0] start_phase;
  logic       start_allowed;
  logic       ready_next;
  logic [1:0] grant_next;

  // en low clears only the first stage, so grant, ready and en_sync fall together on the next rising edge
  // and en_sync changes only on an edge. Flops that meet the clear at an edge may settle either way, all legal.
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_meta <= 1'b0;
    else enable_meta <= 1'b1;
  end

  // soft-start share
  // the phase is bit-reversed so that 2 and 3 clocks in 4 are spread evenly
  assign start_step    = start_count[5:4];
  assign start_phase   = {start_count[0], start_count[1]};
  assign start_allowed = start_phase <= start_step;

  // decision on the comparator sampled at this edge
  assign ready_next = ready | cmp;
  always_comb begin
    if (!ready_next) grant_next = start_allowed ? 2'b11 : 2'b00;
    else grant_next = cmp ? 2'b00 : 2'b01;
  end

  always_ff @(posedge clk) begin
    en_sync <= enable_meta;
    if (!enable_meta) begin
      grant       <= 2'b00;
      ready       <= 1'b0;
      start_count <= 6'd0;
    end else begin
      grant <= grant_next;
      ready <= ready_next;
      if (!ready_next && start_step != 2'd3) start_count <= start_count + 6'd1;
    end
  end

endmodule
