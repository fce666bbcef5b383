// PRBS-7 generator and self-synchronising checker, 16 bits a clock.  The generator
// restarts from the seed on a burst's start flag and gives the expected word of every
// valid word after it.  The checker tests every received bit against the recurrence
// over the previous seven bits, so it needs no alignment and counts each bit error up to
// three times; the counts saturate.
module blams_prbs
  import blams_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  seed,

  // generator
  input  logic        gen_clear,
  input  logic        gen_load,
  input  logic        gen_advance,
  output logic [15:0] gen_word,
  output logic        gen_run,

  // checker
  input  logic        check_clear,
  input  logic        check_valid,
  input  logic [15:0] check_word,
  output logic        check_error,
  output logic [15:0] error_count,
  output logic [15:0] word_count
);

  logic [15:0] gen_reg;

  assign gen_word = gen_load ? prbs7_first16(seed) : gen_reg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gen_reg <= '0;
      gen_run <= 1'b0;
    end else if (gen_clear) begin
      gen_run <= 1'b0;
    end else if (gen_load) begin
      gen_reg <= prbs7_next16(gen_word[15:9]);
      gen_run <= 1'b1;
    end else if (gen_advance && gen_run) begin
      gen_reg <= prbs7_next16(gen_reg[15:9]);
    end

  logic [6:0]  last7;
  logic        have_last;
  logic [15:0] violations;
  logic [4:0]  errors_now;
  logic [16:0] error_sum;

  assign violations = prbs7_violations(check_word, last7);
  assign errors_now = check_valid && have_last ? popcount16(violations) : 5'd0;
  assign check_error = errors_now != 0;
  assign error_sum = {1'b0, error_count} + 17'(errors_now);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last7 <= '0;
      have_last <= 1'b0;
      error_count <= '0;
      word_count <= '0;
    end else if (check_clear) begin
      have_last <= 1'b0;
      error_count <= '0;
      word_count <= '0;
    end else if (check_valid) begin
      last7 <= check_word[15:9];
      have_last <= 1'b1;
      error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
      if (word_count != 16'hffff) word_count <= word_count + 16'd1;
    end else begin
      have_last <= 1'b0;
    end

endmodule
