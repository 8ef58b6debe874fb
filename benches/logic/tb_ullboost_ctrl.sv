`timescale 1ns / 1ps

module tb_ullboost_ctrl;

  localparam real PERIOD = 100.0;
  localparam real LAUNCH_DELAY = 10.0;
  localparam int RANDOM_CLOCKS = 4000;
  localparam int MESSAGE_LIMIT = 40;

  // en starts low with no event, so nothing but clock edges can clear the flops
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'bx;
  logic [1:0] grant;
  logic       ready;
  logic       en_sync;

  ullboost_ctrl dut (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .grant(grant),
      .ready(ready),
      .en_sync(en_sync)
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGE_LIMIT) $display("fail at %0.1f ns: %s", $realtime, message);
  endtask

  // reference model
  // allowed clocks of soft-start steps 3 to 0, bit i of a step for clock index mod 4 = i
  localparam logic [15:0] SHARE_MASKS = {4'b1111, 4'b0111, 4'b0101, 4'b0001};

  logic       armed = 1'b0;
  logic       model_ready = 1'b0;
  int         soft_index = 0;
  logic [1:0] expected_grant = 2'b00;
  logic       expected_ready = 1'b0;
  logic       expected_en_sync = 1'b0;

  int         handover_steps[4] = '{0, 0, 0, 0};
  int         rising_edges = 0;
  int         low_edges = 0;
  realtime    last_rising = -1.0;

  always @(negedge en) armed = 1'b0;

  always @(posedge clk) begin
    logic active;
    int   step;

    last_rising = $realtime;
    rising_edges++;
    active = armed;
    expected_en_sync = active;

    if (!active) begin
      expected_grant = 2'b00;
      expected_ready = 1'b0;
      model_ready    = 1'b0;
      soft_index     = 0;
    end else if (model_ready || cmp === 1'b1) begin
      if (!model_ready) handover_steps[(soft_index / 16 > 3) ? 3 : soft_index / 16]++;
      model_ready    = 1'b1;
      expected_ready = 1'b1;
      expected_grant = (cmp === 1'b1) ? 2'b00 : 2'b01;
    end else begin
      step = (soft_index / 16 > 3) ? 3 : soft_index / 16;
      expected_ready = 1'b0;
      expected_grant = SHARE_MASKS[4*step+soft_index%4] ? 2'b11 : 2'b00;
      soft_index++;
    end

    armed = (en === 1'b1);
  end

  // $isunknown of a concatenation returns 1 in this icarus, so the xor of all bits stands in
  function automatic logic unknown_output();
    return (^{grant, ready, en_sync}) === 1'bx;
  endfunction

  // reset test and model comparison, 1 ns after each rising edge
  logic reset_window = 1'b1;

  always @(posedge clk) begin
    #1;
    if (en === 1'b1) reset_window = 1'b0;
    low_edges = (en === 1'b0) ? low_edges + 1 : 0;

    if (rising_edges >= 2 || !reset_window) begin
      checks++;
      if (unknown_output())
        fail($sformatf("unknown output grant %b ready %b en_sync %b", grant, ready, en_sync));
      else begin
        if (grant !== expected_grant) fail($sformatf("grant %b, model %b", grant, expected_grant));
        if (ready !== expected_ready) fail($sformatf("ready %b, model %b", ready, expected_ready));
        if (en_sync !== expected_en_sync)
          fail($sformatf("en_sync %b, model %b", en_sync, expected_en_sync));
      end
    end

    // properties that hold apart from the model
    if (!unknown_output()) begin
      if (!en_sync && (grant != 2'b00 || ready)) fail("grant or ready while en_sync is low");
      if (ready && grant[1]) fail("two events in one clock in regulation");
      if (en_sync && !ready && grant == 2'b01) fail("single event in soft-start");
    end
  end

  // outputs move only on a rising clock edge
  always @(grant or ready or en_sync) begin
    if ($realtime != last_rising) fail("output changed away from a rising edge");
  end

  // en low takes grant, ready and en_sync low on the next rising edge
  int disables = 0;

  always @(negedge en) begin
    if ($realtime > 0) begin
      @(posedge clk);
      #1;
      disables++;
      if (grant !== 2'b00 || ready !== 1'b0 || en_sync !== 1'b0)
        fail($sformatf("after en fell grant %b ready %b en_sync %b", grant, ready, en_sync));
    end
  end

  // soft-start share, counted in whole 16-clock windows from the rise of en_sync
  int window_index = 0;
  int window_grants = 0;
  int window_step = 0;
  int windows_checked[4] = '{0, 0, 0, 0};

  always @(posedge clk) begin
    #2;
    if (en_sync !== 1'b1 || ready !== 1'b0) begin
      window_index  = 0;
      window_grants = 0;
    end else begin
      if (grant == 2'b11) window_grants++;
      window_index++;
      if (window_index % 16 == 0) begin
        window_step = (window_index / 16 - 1 > 3) ? 3 : window_index / 16 - 1;
        if (window_grants != 4 * (window_step + 1))
          fail($sformatf("step %0d granted %0d of 16 clocks", window_step, window_grants));
        windows_checked[window_step]++;
        window_grants = 0;
      end
    end
  end

  // phase_gen and pump output
  // an event adds one step to the output and the load takes load_per_clock steps every clock
  real     level = 0.0;
  real     target = 1.0e9;
  real     load_per_clock = 0.0;
  logic    random_cmp = 1'b0;
  int      seed = 1;
  int      events = 0;
  realtime last_low_strobe = 0.0;
  int      events_since_low = 0;
  int      handovers = 0;
  int      handover_events_max = 0;

  task automatic launch_event();
    events++;
    events_since_low++;
    level = level + 1.0;
  endtask

  always @(posedge clk) begin
    #(LAUNCH_DELAY);
    if (en_sync === 1'b1 && grant[0] === 1'b1) launch_event();
    level = (level > load_per_clock) ? level - load_per_clock : 0.0;
  end

  always @(negedge clk) begin
    logic decision;
    #(LAUNCH_DELAY / 2);
    if (cmp !== 1'bx) begin
      decision = random_cmp ? ($random(seed) & 1) : (level >= target);
      cmp = decision;
      if (!decision) begin
        last_low_strobe  = $realtime;
        events_since_low = 0;
      end
    end
    #(LAUNCH_DELAY / 2);
    if (en_sync === 1'b1 && grant[1] === 1'b1) launch_event();
  end

  // hand-over: events granted before ready rose that launch after the last low decision
  logic ready_before = 1'b0;

  always @(posedge clk) begin
    #3;
    if (ready === 1'b1 && ready_before === 1'b0) begin
      handovers++;
      if (events_since_low > handover_events_max) handover_events_max = events_since_low;
      if (events_since_low > 3)
        fail($sformatf("%0d events launched after the last low decision", events_since_low));
    end
    ready_before = ready;
  end

  // stimulus helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic enable_at(input real offset);
    @(posedge clk);
    #(offset);
    en = 1'b1;
  endtask

  task automatic disable_at(input real offset);
    @(posedge clk);
    #(offset);
    en = 1'b0;
  endtask

  task automatic pulse_en(input logic level_during, input real offset, input real width);
    @(posedge clk);
    #(offset);
    en = level_during;
    #(width);
    en = ~level_during;
  endtask

  // returns 1 ns after the first rising edge that registers grant_value
  task automatic wait_grant(input logic [1:0] grant_value);
    do begin
      @(posedge clk);
      #1;
    end while (grant !== grant_value);
  endtask

  // soft-start until the output reaches target, then regulation
  task automatic start_up(input real start_level, input real target_level, input real offset);
    level  = start_level;
    target = target_level;
    enable_at(offset);
    while (ready !== 1'b1 && rising_edges < 1000000) @(posedge clk);
  endtask

  int short_pulses = 0;

  initial begin
    // power-up with every flop unknown, en low and cmp unknown
    clocks(6);
    if (low_edges < 2) fail("reset window shorter than two clocks");
    cmp = 1'b0;
    clocks(2);

    // whole soft-start into step 3, hand-over, regulation at a light load
    load_per_clock = 0.4;
    start_up(0.0, 60.0, 37.0);
    clocks(40);

    // en falls just after a granted event has launched
    wait_grant(2'b01);
    #(LAUNCH_DELAY + 4.0);
    en = 1'b0;
    clocks(10);

    // re-enable with the hand-over in steps 0, 1 and 2
    start_up(0.0, 5.0, 71.0);
    clocks(20);
    disable_at(63.0);
    clocks(4);
    start_up(0.0, 14.0, 12.0);
    clocks(20);
    disable_at(3.0);
    clocks(4);
    start_up(0.0, 30.0, 97.0);
    clocks(30);

    // a low glitch in regulation and one across a rising edge
    pulse_en(1'b0, 20.0, 30.0);
    short_pulses++;
    start_up(level, level + 2.0, 0.5);
    clocks(8);
    pulse_en(1'b0, 95.0, 10.0);
    short_pulses++;
    clocks(3);
    while (ready !== 1'b1) @(posedge clk);
    clocks(8);

    // a low glitch in soft-start during a granted event
    disable_at(40.0);
    clocks(4);
    level  = 0.0;
    target = 1.0e9;
    enable_at(25.0);
    wait_grant(2'b11);
    #(LAUNCH_DELAY + 3.0);
    en = 1'b0;
    #20;
    en = 1'b1;
    short_pulses++;
    clocks(40);
    disable_at(80.0);
    clocks(3);

    // high pulses shorter than a clock, one between edges and one across an edge
    pulse_en(1'b1, 20.0, 60.0);
    short_pulses++;
    clocks(3);
    pulse_en(1'b1, 70.0, 60.0);
    short_pulses++;
    clocks(3);
    if (en_sync !== 1'b0 || grant !== 2'b00) fail("short high pulse enabled the pump");

    // random en and comparator, fixed seed
    // toggles fall 0.3 ns and 0.7 ns off the integer grid of the clock edges, so none races an edge
    random_cmp = 1'b1;
    repeat (RANDOM_CLOCKS / 8) begin
      clocks(1 + $unsigned($random(seed)) % 15);
      #(1.3 + $unsigned($random(seed)) % 98);
      if ($unsigned($random(seed)) % 4 == 0) begin
        en = ~en;
        #(1.4 + $unsigned($random(seed)) % 90);
        en = ~en;
        short_pulses++;
      end else en = ~en;
    end
    en = 1'b0;
    clocks(4);

    // coverage of the cases above
    if (handovers < 6) fail($sformatf("only %0d hand-overs", handovers));
    if (disables < 20) fail($sformatf("only %0d disables", disables));
    if (short_pulses < 20) fail($sformatf("only %0d short pulses", short_pulses));
    for (int step = 0; step < 4; step++) begin
      if (windows_checked[step] == 0) fail($sformatf("no whole window of step %0d", step));
      if (handover_steps[step] == 0) fail($sformatf("no hand-over in step %0d", step));
    end
    if (checks < 1000) fail($sformatf("only %0d clocks checked", checks));

    $display("checks = %0d", checks);
    $display("events = %0d", events);
    $display("handover_events_max = %0d", handover_events_max);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(PERIOD * 40000);
    fail("time limit reached");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
