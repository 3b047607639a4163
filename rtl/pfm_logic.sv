// PFM conversion logic

`timescale 10ps / 10ps

module pfm_logic (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [14:0]       sp,
  input  logic [14:0]       sn,
  input  logic              early,
  output logic [6:0]        code,
  output logic              cal_en,
  output logic signed [4:0] dout,
  output logic              dvalid
);

  // The first difference of the sampler captures at clock edges k-1 and k
  // appears on dout right after clock edge k + LATENCY.
  localparam int LATENCY = 3;

  localparam int CAL_CYCLES_PER_BIT = 8;
  localparam int VALID_CYCLES = 68;
  localparam logic [6:0] CODE_MIDSCALE = 7'd64;

  localparam int HOLD_WIDTH = $clog2(CAL_CYCLES_PER_BIT);
  localparam int VALID_WIDTH = $clog2(VALID_CYCLES + 1);

  function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
    return {(a & b) | (a & c) | (b & c), a ^ b ^ c};
  endfunction

  // Count the ones of a five-bit word
  function automatic logic [2:0] popcount5(input logic [4:0] word);
    logic [1:0] first, second;
    first  = full_add(word[0], word[1], word[2]);
    second = full_add(first[0], word[3], word[4]);
    return {first[1] & second[1], first[1] ^ second[1], second[0]};
  endfunction

  logic [14:0] sp_sync, sn_sync;
  logic [14:0] sp_last, sn_last;
  logic [14:0] edges_p, edges_n;

  // Resample the phases and keep the previous sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sp_sync <= '0;
      sn_sync <= '0;
      sp_last <= '0;
      sn_last <= '0;
    end else begin
      sp_sync <= sp;
      sn_sync <= sn;
      sp_last <= sp_sync;
      sn_last <= sn_sync;
    end

  assign edges_p = sp_sync ^ sp_last;
  assign edges_n = sn_sync ^ sn_last;

  // Subtract N from P in groups of five taps. The pipeline register sits
  // here, not after the full popcounts, to balance the two stages at the
  // slow corner.
  logic signed [3:0] group_difference [3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int g = 0; g < 3; g++)
        group_difference[g] <= '0;
    end else begin
      for (int g = 0; g < 3; g++)
        group_difference[g] <= signed'({1'b0, popcount5(edges_p[5*g +: 5])})
                             - signed'({1'b0, popcount5(edges_n[5*g +: 5])});
    end

  // Sum the groups
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      dout <= '0;
    else
      dout <= group_difference[0] + group_difference[1] + group_difference[2];

  // Raise data-valid after a fixed count
  logic [VALID_WIDTH-1:0] valid_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid_count <= '0;
      dvalid      <= 1'b0;
    end else if (!dvalid) begin
      valid_count <= valid_count + 1'b1;
      dvalid      <= (valid_count == VALID_WIDTH'(VALID_CYCLES - 1));
    end

  // Synchronise the replica phase
  logic early_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      early_sync <= 1'b0;
    else
      early_sync <= early;

  // Decide the bit under trial
  logic [2:0]            trial_bit;
  logic [HOLD_WIDTH-1:0] hold_count;
  logic                  cal_done;
  logic [6:0]            decided, next_trial;

  always_comb begin
    decided = code;
    if (!early_sync)
      decided[trial_bit] = 1'b0;
    next_trial = decided;
    if (trial_bit != 3'd0)
      next_trial[trial_bit - 3'd1] = 1'b1;
  end

  // Step through the code bits, then freeze
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code       <= CODE_MIDSCALE;
      cal_en     <= 1'b0;
      cal_done   <= 1'b0;
      trial_bit  <= 3'd6;
      hold_count <= '0;
    end else if (!cal_done) begin
      if (!cal_en)
        cal_en <= 1'b1;
      else if (hold_count != HOLD_WIDTH'(CAL_CYCLES_PER_BIT - 1))
        hold_count <= hold_count + 1'b1;
      else if (trial_bit != 3'd0) begin
        hold_count <= '0;
        code       <= next_trial;
        trial_bit  <= trial_bit - 3'd1;
      end else begin
        // Step one code up, so the replica delay is at least one period.
        code     <= (&decided) ? decided : decided + 7'd1;
        cal_en   <= 1'b0;
        cal_done <= 1'b1;
      end
    end

endmodule
