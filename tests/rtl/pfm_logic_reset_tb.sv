// PFM logic reset and calibration test

`timescale 1ps / 1fs

module pfm_logic_reset_tb;

  localparam real PERIOD_PS = 2000.0;
  localparam int POWER_DOWN_CYCLES = 6;
  localparam int RELEASE_EDGES = 16;
  localparam int VALID_CYCLES = 68;
  localparam int CAL_CYCLES_PER_BIT = 8;
  localparam int CAL_END_CYCLE = 1 + 7 * CAL_CYCLES_PER_BIT;
  localparam int RUN_CYCLES = 120;
  localparam int SAMPLER_CLK_TO_Q_PS = 80;
  localparam int RELEASE_DELAY_PS = 100;
  localparam int POWER_DOWN_DELAY_PS = 700;

  logic              clk = 1'b0;
  logic              pd = 1'b1;
  logic              rst_n = 1'b0;
  logic [14:0]       sp = 'x;
  logic [14:0]       sn = 'x;
  logic              early;
  logic [6:0]        code;
  logic              cal_en;
  logic signed [4:0] dout;
  logic              dvalid;

  int passed = 0;
  int failed = 0;

  pfm_logic dut (.*);

  // Drive the clock at 500 MHz
  always #(PERIOD_PS / 2.0) clk = ~clk;

  // Release reset a fixed count of edges after power-down falls, as the
  // always-on domain does; power-down asserts it at once
  int release_count = 0;

  always @(posedge clk or posedge pd)
    if (pd) begin
      release_count = 0;
      rst_n <= 1'b0;
    end else if (release_count < RELEASE_EDGES) begin
      release_count++;
      if (release_count == RELEASE_EDGES)
        rst_n <= #(RELEASE_DELAY_PS) 1'b1;
    end

  // Replica line of delay base + slope * code, and its phase flip-flop.
  // The line starts at rest; the flip-flop powers up unknown.
  real base_ps, slope_ps;
  logic line_in = 1'b0;
  logic line_out = 1'b0;
  logic phase_q = 1'bx;

  always @(posedge clk) begin
    phase_q <= (line_out == line_in);
    if (cal_en === 1'b1) begin
      line_in  <= ~line_in;
      line_out <= #(base_ps + slope_ps * code) ~line_in;
    end
  end

  assign early = phase_q;

  // Hold the phases unknown until the samplers are powered
  int edges = 0;

  always @(posedge clk) begin
    edges++;
    if (edges == 3)
      #(SAMPLER_CLK_TO_Q_PS) begin
        sp = 15'b101_0101_0101_0101;
        sn = 15'b101_0101_0101_0101;
      end
  end

  // Watch for unknown outputs from the first clock edge on.
  // Reduce with XOR, because $isunknown misreads some concatenations in Icarus.
  bit watching = 1'b0;
  int unknown_events = 0;

  function automatic bit unknown(input logic [13:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  task automatic note_unknown();
    if (unknown_events < 5)
      $display("  unknown output at %0t: dout=%b dvalid=%b code=%b cal_en=%b",
               $realtime, dout, dvalid, code, cal_en);
    unknown_events++;
  endtask

  always @(posedge clk) begin
    #1;
    watching = 1'b1;
    if (unknown({dout, dvalid, code, cal_en}))
      note_unknown();
  end

  always @(dout or dvalid or code or cal_en)
    if (watching && unknown({dout, dvalid, code, cal_en}))
      note_unknown();

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  function automatic real replica_delay(input int value);
    return base_ps + slope_ps * value;
  endfunction

  // Expect the smallest code whose delay reaches one period, else full scale
  function automatic int expected_code();
    for (int value = 0; value < 128; value++)
      if (replica_delay(value) >= PERIOD_PS)
        return value;
    return 127;
  endfunction

  // Expect the trial code of each bit from an ideal successive approximation
  function automatic int expected_trial(input int bit_index);
    int kept = 0;
    for (int b = 6; b > bit_index; b--)
      if (replica_delay(kept | (1 << b)) < PERIOD_PS)
        kept |= 1 << b;
    return kept | (1 << bit_index);
  endfunction

  // Run one calibration from reset release, counting edges after release
  task automatic run_case(input real base, input real slope);
    int  target;
    int  seen_code [RUN_CYCLES + 1];
    bit  reset_ok = 1'b1;
    bit  valid_ok = 1'b1;
    bit  cal_ok = 1'b1;
    bit  trace_ok = 1'b1;
    bit  frozen_ok = 1'b1;
    bit  margin_ok = 1'b1;

    base_ps  = base;
    slope_ps = slope;
    target   = expected_code();
    $display("case base %.1f ps, slope %.2f ps per code: expected code %0d", base, slope, target);

    for (int value = 0; value < 128; value++)
      if (replica_delay(value) > PERIOD_PS - 0.1 && replica_delay(value) < PERIOD_PS + 0.1)
        margin_ok = 1'b0;
    check("replica target lies between two codes", margin_ok);

    // Hold power-down, lower it between edges and check the reset state
    for (int cycle = 0; cycle < POWER_DOWN_CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      if (dout !== 5'sd0 || dvalid !== 1'b0 || code !== 7'd64 || cal_en !== 1'b0)
        reset_ok = 1'b0;
    end
    #(POWER_DOWN_DELAY_PS);
    pd = 1'b0;
    while (rst_n !== 1'b1) begin
      @(posedge clk or posedge rst_n);
      #1;
      if (dout !== 5'sd0 || dvalid !== 1'b0 || code !== 7'd64 || cal_en !== 1'b0)
        reset_ok = 1'b0;
    end
    check("reset state: dout 0, dvalid 0, code 64, cal_en 0", reset_ok);

    for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      seen_code[cycle] = code;
      if (dvalid !== (cycle >= VALID_CYCLES))
        valid_ok = 1'b0;
      if (cal_en !== (cycle < CAL_END_CYCLE))
        cal_ok = 1'b0;
    end

    check($sformatf("dvalid rises exactly %0d cycles after release", VALID_CYCLES), valid_ok);
    check($sformatf("cal_en high for cycles 1..%0d only", CAL_END_CYCLE - 1), cal_ok);

    for (int b = 6; b >= 0; b--)
      for (int hold = 0; hold < CAL_CYCLES_PER_BIT; hold++)
        if (seen_code[1 + (6 - b) * CAL_CYCLES_PER_BIT + hold] != expected_trial(b))
          trace_ok = 1'b0;
    check($sformatf("trial codes held %0d cycles a bit", CAL_CYCLES_PER_BIT), trace_ok);

    $display("  final code %0d, delay %.1f ps, one code below %.1f ps",
             code, replica_delay(code), replica_delay(code - 1));
    check("final code is the smallest reaching one period", code == target);

    for (int cycle = CAL_END_CYCLE; cycle <= RUN_CYCLES; cycle++)
      if (seen_code[cycle] != target)
        frozen_ok = 1'b0;
    check("code frozen after calibration", frozen_ok);

    // Raise power-down between edges and expect the reset state at once
    #(POWER_DOWN_DELAY_PS);
    pd = 1'b1;
    #1;
    check("power-down clears the outputs at once",
          dout === 5'sd0 && dvalid === 1'b0 && code === 7'd64 && cal_en === 1'b0);
  endtask

  initial begin
    $timeformat(-12, 0, " ps", 0);
    base_ps = 1600.0;
    slope_ps = 7.3;
    $display("reset test: clock %.0f ps, data-valid after %0d cycles", PERIOD_PS, VALID_CYCLES);

    run_case(1600.0, 7.30);
    run_case(1577.0, 6.70);
    run_case(1570.0, 6.70);
    run_case(1995.5, 9.00);
    run_case(1985.0, 9.00);
    run_case(1500.0, 4.10);
    run_case(1620.0, 3.00);
    run_case(1700.0, 2.00);

    check("no unknown output from the first clock edge", unknown_events == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "reset test failed");
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #(PERIOD_PS * 2000);
    $fatal(1, "reset test timed out");
  end

endmodule
