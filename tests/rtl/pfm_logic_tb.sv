// PFM logic conversion test

`timescale 1ps / 1fs

module pfm_logic_tb;

  localparam real PERIOD_PS = 2000.0;
  localparam int LATENCY = 3;
  localparam int TAPS = 15;
  localparam int RESET_CYCLES = 6;
  localparam int RUN_CYCLES = 800;
  localparam int MAX_EVENTS = 2000;
  localparam real SAMPLER_CLK_TO_Q_PS = 80.0;
  localparam real RELEASE_DELAY_PS = 100.0;
  localparam real RETRIGGER_PS = 150.0;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [14:0]       sp = '0;
  logic [14:0]       sn = '0;
  logic              early = 1'b0;
  logic [6:0]        code;
  logic              cal_en;
  logic signed [4:0] dout;
  logic              dvalid;

  int passed = 0;
  int failed = 0;
  int seed = 20250611;

  pfm_logic dut (.*);

  // Drive the clock at 500 MHz
  always #(PERIOD_PS / 2.0) clk = ~clk;

  // Line model: each event toggles the line input, and tap i follows it
  // i tap delays later, inverted once per stage. Events before settled[side]
  // have passed every tap.
  real events [2][MAX_EVENTS];
  int  event_count [2];
  int  settled [2];
  real tap_ps [2];

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Fill one side with events from start_ps on; spacing never drops below
  // one lockout period, so no tap sees two edges in a sample.
  task automatic make_events(input int side, input real start_ps, input real extra_ps,
                             input real tap_delay_ps);
    real lockout_ps, time_ps, end_ps;
    tap_ps[side] = tap_delay_ps;
    lockout_ps = TAPS * tap_delay_ps + RETRIGGER_PS;
    if (lockout_ps <= PERIOD_PS)
      $fatal(1, "lockout %.1f ps does not exceed the period", lockout_ps);
    event_count[side] = 0;
    settled[side] = 0;
    if (extra_ps < 0.0)
      return;
    end_ps = start_ps + (RESET_CYCLES + RUN_CYCLES + 4) * PERIOD_PS;
    time_ps = start_ps + uniform(0.0, PERIOD_PS);
    while (event_count[side] < MAX_EVENTS && time_ps < end_ps) begin
      events[side][event_count[side]] = time_ps;
      event_count[side]++;
      time_ps += lockout_ps + uniform(0.0, extra_ps);
    end
  endtask

  // Sample the 15 taps of one side at a given time
  function automatic logic [14:0] taps_at(input int side, input real time_ps);
    logic [14:0] word;
    while (settled[side] < event_count[side] &&
           events[side][settled[side]] + TAPS * tap_ps[side] <= time_ps)
      settled[side]++;
    for (int tap = 1; tap <= TAPS; tap++) begin
      int toggles = settled[side];
      for (int e = settled[side]; e < event_count[side]; e++)
        if (events[side][e] + tap * tap_ps[side] <= time_ps)
          toggles++;
        else
          break;
      word[tap - 1] = (toggles % 2 == 1) ^ (tap % 2 == 1);
    end
    return word;
  endfunction

  // Count tap edges of one side that arrive in (from_ps, to_ps]; call it
  // before the taps are sampled at to_ps
  function automatic int arrivals(input int side, input real from_ps, input real to_ps);
    int count = 0;
    for (int e = settled[side]; e < event_count[side]; e++) begin
      if (events[side][e] > to_ps)
        break;
      for (int tap = 1; tap <= TAPS; tap++) begin
        real arrival_ps = events[side][e] + tap * tap_ps[side];
        if (arrival_ps > from_ps && arrival_ps <= to_ps)
          count++;
      end
    end
    return count;
  endfunction

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  bit seen [-15:15];

  // Run one pattern: reset, release, then compare dout after every edge
  task automatic run_pattern(input string name);
    real edge_ps [RESET_CYCLES + RUN_CYCLES + 1];
    int  expected [RESET_CYCLES + RUN_CYCLES + 1];
    int  release_edge = RESET_CYCLES;
    int  mismatches = 0;
    int  checked = 0;
    int  lowest = 99;
    int  highest = -99;

    $display("pattern %s: %0d and %0d events, taps %.1f and %.1f ps", name,
             event_count[0], event_count[1], tap_ps[0], tap_ps[1]);
    rst_n = 1'b0;

    for (int k = 1; k <= RESET_CYCLES + RUN_CYCLES; k++) begin
      @(posedge clk);
      edge_ps[k] = $realtime;
      if (k >= 2)
        expected[k] = arrivals(0, edge_ps[k - 1], edge_ps[k]) - arrivals(1, edge_ps[k - 1], edge_ps[k]);

      // Capture the taps as the samplers do
      #(SAMPLER_CLK_TO_Q_PS);
      sp = taps_at(0, edge_ps[k]);
      sn = taps_at(1, edge_ps[k]);
      if (k == release_edge) begin
        #(RELEASE_DELAY_PS - SAMPLER_CLK_TO_Q_PS);
        rst_n = 1'b1;
      end

      // Compare with the count of the capture LATENCY edges back
      if (k >= release_edge + LATENCY + 1) begin
        int reference = expected[k - LATENCY];
        checked++;
        if (dout !== 5'(reference)) begin
          if (mismatches < 5)
            $display("  edge %0d: dout %0d, expected %0d", k, dout, reference);
          mismatches++;
        end
        if (reference < lowest) lowest = reference;
        if (reference > highest) highest = reference;
        seen[reference] = 1'b1;
      end
    end

    $display("  %0d cycles compared, %0d mismatches, counts %0d..%0d", checked, mismatches, lowest, highest);
    check({name, ": dout matches the edge count"}, mismatches == 0 && checked == RUN_CYCLES - LATENCY);
  endtask

  initial begin
    int covered;

    $timeformat(-12, 0, " ps", 0);
    $display("conversion test: clock %.0f ps, latency %0d cycles", PERIOD_PS, LATENCY);
    check("latency parameter matches the interface", dut.LATENCY == LATENCY);

    make_events(0, $realtime, -1.0, 133.0);
    make_events(1, $realtime, -1.0, 133.0);
    run_pattern("quiet lines");

    make_events(0, $realtime, 300.0, 125.0);
    make_events(1, $realtime, -1.0, 125.0);
    run_pattern("P side at full rate");

    make_events(0, $realtime, -1.0, 125.0);
    make_events(1, $realtime, 300.0, 125.0);
    run_pattern("N side at full rate");

    make_events(0, $realtime, 4000.0, 133.3);
    make_events(1, $realtime, 4000.0, 133.3);
    run_pattern("both sides at mid rate");

    make_events(0, $realtime, 200.0, 131.0);
    make_events(1, $realtime, 12000.0, 136.0);
    run_pattern("P high, N low");

    make_events(0, $realtime, 12000.0, 136.0);
    make_events(1, $realtime, 200.0, 131.0);
    run_pattern("P low, N high");

    make_events(0, $realtime, 2000.0, 166.0);
    make_events(1, $realtime, 2000.0, 126.0);
    run_pattern("unequal tap delays");

    covered = 0;
    for (int value = -15; value <= 15; value++)
      if (seen[value])
        covered++;
    $display("coverage: %0d of 31 output values seen", covered);
    check("every output value from -15 to +15 seen", covered == 31);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "conversion test failed");
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(PERIOD_PS * 100000);
    $fatal(1, "conversion test timed out");
  end

endmodule
