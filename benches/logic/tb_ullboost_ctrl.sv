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
  logic [1:0] toggle;
  logic       ready;
  logic       en_sync;

  ullboost_ctrl dut (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .toggle(toggle),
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
  localparam int STEP_CLOCKS = 4;

  logic       armed = 1'b0;
  logic       model_active = 1'b0;
  logic       model_ready = 1'b0;
  int         soft_index = 0;
  logic [1:0] expected_toggle = 2'b00;
  logic       expected_fall = 1'b0;
  logic       expected_ready = 1'b0;
  logic       expected_en_sync = 1'b0;
  logic [1:0] expected_toggle_before = 2'b00;
  logic       model_running = 1'b0;

  int         handover_steps[4] = '{0, 0, 0, 0};
  int         rising_edges = 0;
  int         low_edges = 0;
  realtime    last_rising = -1.0;
  realtime    last_falling = -1.0;

  always @(negedge en) armed = 1'b0;

  // en_sync falls only with the toggles equal and rises only with both cleared
  always @(posedge clk) begin
    logic running;
    logic [1:0] grant;
    int   step;

    last_rising = $realtime;
    rising_edges++;
    running = armed && expected_en_sync;
    model_running = running;
    grant = 2'b00;

    if (!running) begin
      expected_toggle[0] = expected_en_sync ? expected_toggle[1] : 1'b0;
      expected_ready = 1'b0;
      model_ready    = 1'b0;
      soft_index     = 0;
    end else if (model_ready || cmp === 1'b1) begin
      if (!model_ready) handover_steps[(soft_index / STEP_CLOCKS > 3) ? 3 : soft_index / STEP_CLOCKS]++;
      model_ready    = 1'b1;
      expected_ready = 1'b1;
      grant = (cmp === 1'b1) ? 2'b00 : 2'b01;
    end else begin
      step = (soft_index / STEP_CLOCKS > 3) ? 3 : soft_index / STEP_CLOCKS;
      expected_ready = 1'b0;
      grant = SHARE_MASKS[4*step+soft_index%4] ? 2'b11 : 2'b00;
      soft_index++;
    end
    if (running) expected_toggle[0] = expected_toggle[0] ^ grant[0];
    expected_fall = grant[1] & ~expected_fall;

    if (armed) expected_en_sync = expected_en_sync || expected_toggle_before == 2'b00;
    else expected_en_sync = model_active && expected_toggle_before[0] != expected_toggle_before[1];
    model_active = armed;
    armed = (en === 1'b1);
  end

  // the toggles as they stood before the next rising edge
  always @(negedge clk) begin
    last_falling = $realtime;
    expected_toggle[1] = expected_en_sync ? expected_toggle[1] ^ expected_fall : 1'b0;
    expected_toggle_before = expected_toggle;
  end

  // $isunknown of a concatenation returns 1 in this icarus, so the xor of all bits stands in
  function automatic logic unknown_output();
    return (^{toggle, ready, en_sync}) === 1'bx;
  endfunction

  // reset test and model comparison, 1 ns after each edge
  // the toggles are cleared only once en_sync is low, so the off state is reached on the third rising edge
  logic reset_window = 1'b1;
  logic [1:0] toggle_before = 2'b00;
  logic en_sync_before = 1'b0;

  always @(posedge clk) begin
    #1;
    if (en === 1'b1) reset_window = 1'b0;
    low_edges = (en === 1'b0) ? low_edges + 1 : 0;

    if (rising_edges >= 3 || !reset_window) begin
      checks++;
      if (unknown_output())
        fail($sformatf("unknown output toggle %b ready %b en_sync %b", toggle, ready, en_sync));
      else begin
        if (toggle[0] !== expected_toggle[0]) fail($sformatf("toggle[0] %b, model %b", toggle[0], expected_toggle[0]));
        if (ready !== expected_ready) fail($sformatf("ready %b, model %b", ready, expected_ready));
        if (en_sync !== expected_en_sync)
          fail($sformatf("en_sync %b, model %b", en_sync, expected_en_sync));
      end
    end

    // properties that hold apart from the model
    if (!unknown_output()) begin
      if (!en_sync && ready) fail("ready while en_sync is low");
      if (en_sync !== en_sync_before && toggle[0] !== toggle[1]) fail("en_sync changed with the toggles unequal");
      if (en_sync && !en_sync_before && toggle !== 2'b00) fail("en_sync rose with a toggle set");
    end
    toggle_before = toggle;
    en_sync_before = en_sync;
  end

  always @(negedge clk) begin
    #1;
    if (rising_edges >= 3 || !reset_window) begin
      if (toggle[1] !== expected_toggle[1]) fail($sformatf("toggle[1] %b, model %b", toggle[1], expected_toggle[1]));
      if (en_sync === 1'b1 && ready === 1'b1 && toggle[1] !== toggle_before[1])
        fail("two events in one clock in regulation");
    end
    toggle_before = toggle;
  end

  // each output moves on its own clock edge only
  always @(toggle[0] or ready or en_sync) begin
    if ($realtime != last_rising) fail("toggle[0], ready or en_sync changed away from a rising edge");
  end
  always @(toggle[1]) begin
    if ($realtime != last_falling) fail("toggle[1] changed away from a falling edge");
  end

  // en low takes ready low on the next rising edge and en_sync low by the second,
  // with at most one event after the first
  int disables = 0;
  int events_after_disable = 0;
  logic counting_disable = 1'b0;

  always @(negedge en) begin
    if ($realtime > 0) begin
      @(posedge clk);
      #1;
      disables++;
      if (ready !== 1'b0) fail($sformatf("after en fell ready %b", ready));
      if (en === 1'b0) begin
        events_after_disable = 0;
        counting_disable = 1'b1;
        @(posedge clk);
        #1;
        if (en === 1'b0 && en_sync !== 1'b0) fail("en_sync still high two edges after en fell");
        #(PERIOD / 2);
        if (en === 1'b0 && events_after_disable > 1)
          fail($sformatf("%0d events after en fell", events_after_disable));
        counting_disable = 1'b0;
      end
    end
  end

  // soft-start share, counted in whole windows of a step from the rise of en_sync
  int window_index = 0;
  int window_grants = 0;
  int window_step = 0;
  int windows_checked[4] = '{0, 0, 0, 0};
  logic toggle_at_rise = 1'b0;

  always @(posedge clk) toggle_at_rise <= toggle[0];

  // a window restarts on every clock that the model does not run, such as the first after en_sync rises
  always @(posedge clk) begin
    #2;
    if (!model_running || ready !== 1'b0) begin
      window_index  = 0;
      window_grants = 0;
    end else begin
      if (toggle[0] !== toggle_at_rise) window_grants++;
      window_index++;
      if (window_index % STEP_CLOCKS == 0) begin
        window_step = (window_index / STEP_CLOCKS - 1 > 3) ? 3 : window_index / STEP_CLOCKS - 1;
        if (window_grants != window_step + 1)
          fail($sformatf("step %0d granted %0d of %0d clocks", window_step, window_grants, STEP_CLOCKS));
        windows_checked[window_step]++;
        window_grants = 0;
      end
    end
  end

  // phase_gen and pump output
  // phase_gen pumps on each change of the toggles' xor while en_sync is high, one launch delay later;
  // an event adds one step to the output and the load takes load_per_clock steps every clock
  real     level = 0.0;
  real     target = 1.0e9;
  real     load_per_clock = 0.0;
  logic    random_cmp = 1'b0;
  int      seed = 1;
  int      events = 0;
  int      events_since_low = 0;
  int      handovers = 0;
  int      handover_events_max = 0;

  task automatic launch_event();
    events++;
    events_since_low++;
    if (counting_disable) events_after_disable++;
    level = level + 1.0;
  endtask

  always @(toggle[0] or toggle[1]) begin
    if (en_sync === 1'b1 && (^toggle) !== 1'bx) begin
      #(LAUNCH_DELAY);
      launch_event();
    end
  end

  always @(posedge clk) begin
    #(LAUNCH_DELAY);
    level = (level > load_per_clock) ? level - load_per_clock : 0.0;
  end

  always @(negedge clk) begin
    logic decision;
    #(LAUNCH_DELAY / 2);
    if (cmp !== 1'bx) begin
      decision = random_cmp ? ($random(seed) & 1) : (level >= target);
      cmp = decision;
      if (!decision) events_since_low = 0;
    end
  end

  // hand-over: events granted before ready rose that launch after the last low decision
  logic ready_before = 1'b0;

  always @(posedge clk) begin
    #3;
    if (ready === 1'b1 && ready_before === 1'b0) begin
      handovers++;
      if (events_since_low > handover_events_max) handover_events_max = events_since_low;
      if (events_since_low > 2)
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

  // returns 1 ns after the first rising edge that launches an event, in regulation or in soft-start
  task automatic wait_event(input logic in_regulation);
    logic previous;
    do begin
      previous = toggle[0];
      @(posedge clk);
      #1;
    end while (toggle[0] === previous || ready !== in_regulation);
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
    wait_event(1'b1);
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
    wait_event(1'b0);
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
    if (en_sync !== 1'b0 || toggle !== 2'b00) fail("short high pulse enabled the pump");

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
