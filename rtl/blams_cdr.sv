// Alexander phase detector and second-order bang-bang loop filter.  Each word gives up
// to 16 votes (bit 15 of a word pairs with bit 0 of the next); the sign of their sum
// moves a fractional phase accumulator by KP times 2^gear (gear 3 to 1 in acquisition), and a
// frequency integrator, stepped by KI on the same sign, adds to the accumulator every
// word, also while no votes come (idle), so the code follows a steady drift.  The code
// is the accumulator's integer part; the pins are registered from the next code.
module blams_cdr
  import blams_pkg::*;
#(
  parameter int FRAC         = 12,   // fractional bits of phase and frequency, in codes
  parameter int KP           = 256,  // 1/16 code a word; gear 3 gives 1/2 code a word
  parameter int KI           = 1,    // 2^-12 code a word per word
  parameter int LOCK_WINDOW  = 32,
  parameter int LOCK_ACTIVE  = 24,
  parameter int LOCK_BALANCE = 12
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        valid,
  input  logic [15:0] data,
  input  logic [15:0] edges,

  input  logic        vote_en,
  input  logic [1:0]  gear,
  input  logic        freeze,
  input  logic        freq_clear,
  input  logic        lock_clear,
  input  logic        override_en,
  input  logic [5:0]  override_code,

  output logic [5:0]  code_d,
  output logic [5:0]  code_e,
  output logic        pd_sgn_i,
  output logic        pd_sgn_q,
  output logic [15:0] pd_th,
  output logic        pe_sgn_i,
  output logic        pe_sgn_q,
  output logic [15:0] pe_th,
  output logic        locked,
  output logic signed [5:0]  net_votes,
  output logic signed [15:0] freq
);

  localparam int PW = FRAC + 6;

  // votes: position 0 is the previous word's bit 15
  logic        prev_d15, prev_e15, prev_ok;
  logic [16:0] d_ext;
  logic [15:0] e_ext, trans, early, late;
  logic signed [5:0] net;
  logic signed [1:0] vote;

  assign d_ext = {data, prev_d15};
  assign e_ext = {edges[14:0], prev_e15};

  always_comb
    for (int k = 0; k < 16; k++) begin
      trans[k] = d_ext[k] ^ d_ext[k+1] && (k > 0 || prev_ok);
      early[k] = trans[k] && e_ext[k] == d_ext[k];
      late[k]  = trans[k] && e_ext[k] == d_ext[k+1];
    end

  assign net  = $signed({1'b0, popcount16(early)}) - $signed({1'b0, popcount16(late)});
  assign vote = !valid || !vote_en ? 2'sd0 : net > 0 ? 2'sd1 : net < 0 ? -2'sd1 : 2'sd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {prev_d15, prev_e15, prev_ok} <= '0;
      net_votes <= '0;
    end else if (valid) begin
      prev_d15 <= data[15];
      prev_e15 <= edges[15];
      prev_ok <= 1'b1;
      net_votes <= net;
    end else begin
      prev_ok <= 1'b0;
    end

  // loop filter
  logic [PW-1:0] phase, phase_next;
  logic signed [15:0] freq_next;
  logic signed [PW-1:0] step;

  always_comb begin
    step = vote == 0 ? '0 : (vote > 0 ? PW'(KP) << gear : -(PW'(KP) << gear));
    freq_next = freq;
    if (freq_clear) freq_next = '0;
    else if (!freeze && !gear && !override_en) freq_next = freq + 16'(vote * KI);
    if (override_en) phase_next = {override_code, {FRAC{1'b0}}};
    else if (freeze) phase_next = phase;
    else phase_next = phase + PW'(freq) + step;
  end

  logic [5:0] next_code, next_code_e;
  assign next_code = phase_next[PW-1:FRAC];
  assign next_code_e = next_code + 6'(EDGE_OFFSET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      freq <= '0;
      code_d <= '0;
      code_e <= 6'(EDGE_OFFSET);
      {pd_sgn_i, pd_sgn_q, pd_th} <= pi_pins(6'd0);
      {pe_sgn_i, pe_sgn_q, pe_th} <= pi_pins(6'(EDGE_OFFSET));
    end else begin
      phase <= phase_next;
      freq <= freq_next;
      code_d <= next_code;
      code_e <= next_code_e;
      {pd_sgn_i, pd_sgn_q, pd_th} <= pi_pins(next_code);
      {pe_sgn_i, pe_sgn_q, pe_th} <= pi_pins(next_code_e);
    end

  // lock: transitions in most words of a window and no steady slew
  logic [6:0] window, active;
  logic signed [7:0] balance;
  logic [6:0] active_next;
  logic signed [7:0] balance_next;

  assign active_next = active + 7'(|trans);
  assign balance_next = balance + 8'(vote);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {window, active, balance, locked} <= '0;
    end else if (lock_clear) begin
      {window, active, balance, locked} <= '0;
    end else if (valid && vote_en) begin
      if (window == 7'(LOCK_WINDOW - 1)) begin
        locked <= active_next >= 7'(LOCK_ACTIVE)
                  && balance_next <= 8'(LOCK_BALANCE) && balance_next >= -8'(LOCK_BALANCE);
        window <= '0;
        active <= '0;
        balance <= '0;
      end else begin
        window <= window + 7'd1;
        active <= active_next;
        balance <= balance_next;
      end
    end

endmodule
