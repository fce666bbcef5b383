// Word alignment against the seeded generator.  The received stream is cut at each of
// 16 bit shifts across the previous and the present word, and every cut is compared
// with the generator's word for this word and for the one before (two word offsets):
// 32 candidates at once.  The first candidate to match MATCH_WORDS words in a row is
// kept; since any seven bits fix the PRBS-7 state, only the true one can.  A cut that
// matches the present generator word leaves one word later, so the read latency is the
// same at every rotation.
module blams_align #(
  parameter int MATCH_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        search,
  input  logic        valid,
  input  logic [15:0] data,
  input  logic [15:0] gen_word,
  input  logic        gen_run,
  output logic        aligned,
  output logic [3:0]  shift,
  output logic        offset,
  output logic [15:0] rx_word,
  output logic        rx_valid
);

  logic [15:0] prev, prev2, gen_prev;
  logic        gen_prev_ok;
  logic [31:0] window, window_prev;
  logic [15:0] cut [16];
  logic [15:0] cut_prev [16];
  logic [31:0] match;

  assign window = {data, prev};
  assign window_prev = {prev, prev2};

  always_comb
    for (int k = 0; k < 16; k++) begin
      cut[k] = window[k +: 16];
      cut_prev[k] = window_prev[k +: 16];
      match[k] = cut[k] == gen_word;
      match[16 + k] = cut[k] == gen_prev && gen_prev_ok;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev <= '0;
      prev2 <= '0;
      gen_prev <= '0;
      gen_prev_ok <= 1'b0;
    end else if (valid) begin
      prev <= data;
      prev2 <= prev;
      gen_prev <= gen_word;
      gen_prev_ok <= gen_run;
    end

  // run lengths of the candidates
  logic [3:0] run [32];
  logic [31:0] hit;
  logic [4:0] first_hit;

  always_comb begin
    first_hit = '0;
    for (int c = 31; c >= 0; c--) begin
      hit[c] = run[c] == 4'(MATCH_WORDS - 1) && match[c];
      if (hit[c]) first_hit = 5'(c);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int c = 0; c < 32; c++) run[c] <= '0;
      {aligned, shift, offset} <= '0;
    end else if (search) begin
      for (int c = 0; c < 32; c++) run[c] <= '0;
      {aligned, shift, offset} <= '0;
    end else if (valid && gen_run && !aligned) begin
      for (int c = 0; c < 32; c++) run[c] <= match[c] ? run[c] + 4'd1 : 4'd0;
      if (|hit) begin
        aligned <= 1'b1;
        shift <= first_hit[3:0];
        offset <= first_hit[4];
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rx_word <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= valid && aligned && !search;
      if (valid) rx_word <= offset ? cut[shift] : cut_prev[shift];
    end

endmodule
