`timescale 1ns / 1ps

module ullboost_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [1:0] toggle,
    output logic       ready,
    output logic       en_sync
);

  logic       enable_meta;
  logic       active;
  logic [3:0] start_count;
  logic [1:0] start_step;
  logic [1:0] start_phase;
  logic       start_allowed;
  logic       ready_next;
  logic [1:0] grant_next;
  logic       grant_fall;
  logic       running;

  // en low clears only the first stage, so every output moves on a clock edge
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_meta <= 1'b0;
    else enable_meta <= 1'b1;
  end

  // soft-start share, four clocks a step
  // the phase is bit-reversed so that 2 and 3 clocks in 4 are spread evenly
  assign start_step    = start_count[3:2];
  assign start_phase   = {start_count[0], start_count[1]};
  assign start_allowed = start_phase <= start_step;

  // decision on the comparator sampled at this edge
  assign ready_next = ready | cmp;
  always_comb begin
    if (!ready_next) grant_next = start_allowed ? 2'b11 : 2'b00;
    else grant_next = cmp ? 2'b00 : 2'b01;
  end

  // Each granted event flips one toggle, and phase_gen pumps on the xor of the two. en_sync
  // falls only with the toggles equal, one clock after en once a last event squares them, and
  // rises only with both toggles cleared, so phase_gen never sees a change of en_hv mid-event.
  // The if-else chains, not conditional operators, let a start with en already high leave the
  // unknown power-up state in simulation.
  assign running = enable_meta & en_sync;

  always_ff @(posedge clk) begin
    active <= enable_meta;
    if (!enable_meta) en_sync <= active & (toggle[0] != toggle[1]);
    else if (toggle == 2'b00) en_sync <= 1'b1;

    // A falling event is granted only after a clock without one. The next decision cannot see it,
    // so this keeps the events launched after the last low decision at two instead of three.
    if (running) begin
      toggle[0]  <= toggle[0] ^ grant_next[0];
      grant_fall <= grant_next[1] & ~grant_fall;
      ready      <= ready_next;
      if (!ready_next && start_step != 2'd3) start_count <= start_count + 4'd1;
    end else begin
      if (en_sync) toggle[0] <= toggle[1];
      else toggle[0] <= 1'b0;
      grant_fall  <= 1'b0;
      ready       <= 1'b0;
      start_count <= 4'd0;
    end
  end

  always_ff @(negedge clk) begin
    if (en_sync) toggle[1] <= toggle[1] ^ grant_fall;
    else toggle[1] <= 1'b0;
  end

endmodule
