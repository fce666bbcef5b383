// Training sequencer.  After reset (or a restart) it powers the lane up with the slicer
// inputs at VREF, calibrates the slicer offsets, asks the DRAM for the seeded PRBS-7
// burst, acquires phase with the loop's gear and the threshold on the burst, aligns the
// words and checks the PRBS; every step has a time-out in words that ends in its fail
// status.  In idle the termination, interpolators and slicers are off while the loop
// coasts on its frequency; a wake waits the restart time, then acquires phase and
// refreshes the threshold on a new burst and aligns again.
module blams_seq #(
  parameter int BIAS_WAIT_WORDS = 32,
  parameter int WAKE_WAIT_WORDS = 8,
  parameter int RST_RX_WORDS    = 4,
  parameter int BIAS_TIMEOUT    = 256,
  parameter int CAL_TIMEOUT     = 256,
  parameter int GEAR_WORDS      = 50,
  parameter int ACQ_TIMEOUT     = 1000,
  parameter int ALIGN_TIMEOUT   = 128,
  parameter int CHECK_WORDS     = 64,
  parameter int CHECK_TIMEOUT   = 128,
  parameter int WAKE_TIMEOUT    = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       idle,

  input  logic       fifo_valid,
  input  logic       burst_start,   // the burst's first word leaves the FIFO
  input  logic       cal_done,
  input  logic [3:0] cal_fail_mask,
  input  logic       locked,
  input  logic       level_settled,
  input  logic       aligned,
  input  logic       rx_valid,
  input  logic       check_error,

  output logic       en_term,
  output logic       en_clk,
  output logic       en_samp,
  output logic       cal,
  output logic       rst_rx,
  output logic       train_req,

  output logic       cal_start,
  output logic       vote_en,
  output logic [1:0] gear,
  output logic       freq_clear,
  output logic       lock_clear,
  output logic       align_search,
  output logic       check_clear,
  output logic       level_en,      // the threshold adapts on the burst
  output logic       level_refresh, // a wake: the threshold settles again from its code

  output logic       done,
  output logic       cal_fail,
  output logic       lock_fail,
  output logic       align_fail,
  output logic       prbs_fail,
  output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    S_BIAS = 4'd1, S_CAL = 4'd2, S_ACQ = 4'd3, S_ALIGN = 4'd4, S_CHECK = 4'd5,
    S_DONE = 4'd6, S_IDLE = 4'd7, S_WAKE = 4'd8, S_FAIL = 4'd9
  } state_t;

  state_t      state, state_next;
  logic [15:0] timer;
  logic [7:0]  good;
  logic        waking;
  logic [3:0]  fail_set;  // {prbs, align, lock, cal}
  logic        gear_done;

  always_comb begin
    state_next = state;
    fail_set = '0;
    case (state)
      S_BIAS:
        if (timer >= 16'(BIAS_WAIT_WORDS) && fifo_valid) state_next = S_CAL;
        else if (timer >= 16'(BIAS_TIMEOUT)) fail_set[0] = 1'b1;
      S_CAL:
        if (timer > 16'd1 && cal_done) begin
          if (|cal_fail_mask) fail_set[0] = 1'b1;
          else state_next = S_ACQ;
        end else if (timer >= 16'(CAL_TIMEOUT)) fail_set[0] = 1'b1;
      // a training waits here for the threshold; a wake refreshes it beside the alignment,
      // and an aligned lane whose refresh has not ended at the time-out has lost lock
      S_ACQ:
        if (gear_done && locked && (level_settled || waking)) state_next = S_ALIGN;
        else if (timer >= 16'(ACQ_TIMEOUT)) fail_set[1] = 1'b1;
      S_ALIGN:
        if (timer > 16'd0 && aligned && level_settled)
          state_next = state_t'(waking ? S_DONE : S_CHECK);
        else if (timer >= 16'(ALIGN_TIMEOUT)) fail_set[aligned ? 1 : 2] = 1'b1;
      S_CHECK:
        if (check_error || (timer > 16'd1 && !rx_valid)) fail_set[3] = 1'b1;
        else if (good == 8'(CHECK_WORDS)) state_next = S_DONE;
        else if (timer >= 16'(CHECK_TIMEOUT)) fail_set[3] = 1'b1;
      S_DONE:
        if (idle) state_next = S_IDLE;
      S_IDLE:
        if (!idle) state_next = S_WAKE;
      S_WAKE:
        if (timer >= 16'(WAKE_WAIT_WORDS) && fifo_valid) state_next = S_ACQ;
        else if (timer >= 16'(WAKE_TIMEOUT)) fail_set[1] = 1'b1;
      default: ;
    endcase
    if (|fail_set) state_next = S_FAIL;
    if (restart) state_next = S_BIAS;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_BIAS;
      timer <= '0;
      good <= '0;
      waking <= 1'b0;
      {prbs_fail, align_fail, lock_fail, cal_fail} <= '0;
    end else begin
      state <= state_next;
      timer <= state_next != state ? 16'd0 : timer == 16'hffff ? timer : timer + 16'd1;
      good <= state_next != state ? 8'd0 : good + 8'(rx_valid && state == S_CHECK);
      if (state == S_IDLE) waking <= 1'b1;
      else if (state == S_DONE || restart) waking <= 1'b0;
      if (restart) {prbs_fail, align_fail, lock_fail, cal_fail} <= '0;
      else {prbs_fail, align_fail, lock_fail, cal_fail} <=
             {prbs_fail, align_fail, lock_fail, cal_fail} | fail_set;
    end

  // lane controls, registered so that they never glitch
  logic on, in_loop;
  assign on = state != S_IDLE;
  assign in_loop = state == S_ACQ || state == S_ALIGN || state == S_CHECK || state == S_DONE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {en_term, en_clk, en_samp, cal, train_req, done} <= '0;
      rst_rx <= 1'b1;
    end else begin
      done <= state == S_DONE;
      {en_term, en_clk, en_samp} <= {3{on}};
      cal <= state == S_BIAS || state == S_CAL;
      rst_rx <= state == S_IDLE
                || ((state == S_BIAS || state == S_WAKE) && timer < 16'(RST_RX_WORDS));
      train_req <= in_loop;
    end

  // gear: 1/2 code a word for the first half of GEAR_WORDS, then 1/4 and 1/8, so that the
  // hand-over to KP finds the bang-bang limit cycle at +-1 code, not +-4.  It counts from
  // the burst's first word, not from ACQ: request, synchroniser, DRAM latency,
  // deserialiser and FIFO take 13 to 14 words before the first vote
  localparam int GW = $clog2(GEAR_WORDS + 1);
  logic          heard;
  logic [GW-1:0] gear_timer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {heard, gear_timer} <= '0;
    else if (state != S_ACQ) {heard, gear_timer} <= '0;
    else if (!heard) heard <= burst_start;
    else if (!gear_done) gear_timer <= gear_timer + 1'b1;

  assign gear_done = heard && gear_timer == GW'(GEAR_WORDS);
  assign gear = state != S_ACQ || gear_done ? 2'd0
              : !heard || gear_timer < GW'(GEAR_WORDS / 2) ? 2'd3
              : gear_timer < GW'(3 * GEAR_WORDS / 4) ? 2'd2 : 2'd1;

  assign cal_start     = state == S_CAL && timer == 16'd0;
  assign vote_en       = in_loop;
  assign freq_clear    = state == S_BIAS;
  assign lock_clear    = !in_loop || (state == S_ACQ && !gear_done);
  assign level_en      = state == S_ACQ || state == S_ALIGN;
  assign level_refresh = state == S_WAKE;
  assign align_search  = state == S_ALIGN && timer == 16'd0;
  assign check_clear   = state == S_CHECK && timer == 16'd0;
  assign state_code    = state;

endmodule
