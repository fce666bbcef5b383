// Offset calibration of the four slicers, a successive-approximation search each, run
// in parallel while the slicer inputs sit at VREF (cal = 1).  A step waits SETTLE_WORDS
// for the new trims to reach the words, then takes the majority of 64 decisions (8
// words of 8 per slicer).  Step 0 decides at trim 0 and sets the sign to that decision
// (a slicer that says 1 gets its trip point raised); steps 1 to 5 try magnitude bits 4
// down to 0 and clear a bit whose decision flips.  A slicer still deciding as at step 0
// with the magnitude at 31 cannot be cancelled and is reported in fail_mask.
module blams_cal
  import blams_pkg::*;
#(
  parameter int SETTLE_WORDS   = 8,
  parameter int DECISION_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        valid,
  input  logic [15:0] data,
  input  logic [15:0] edges,
  output logic [5:0]  trim_t0d,
  output logic [5:0]  trim_t0e,
  output logic [5:0]  trim_t1d,
  output logic [5:0]  trim_t1e,
  output logic        busy,
  output logic        done,
  output logic [3:0]  fail_mask
);

  // slicer order: t0d, t0e, t1d, t1e
  logic [7:0] bits [4];
  always_comb
    for (int i = 0; i < 8; i++) begin
      bits[0][i] = data[2*i];
      bits[1][i] = edges[2*i];
      bits[2][i] = data[2*i+1];
      bits[3][i] = edges[2*i+1];
    end

  logic [2:0] step;
  logic [3:0] words;
  logic       settling;
  logic [6:0] ones [4];
  logic [6:0] ones_next [4];
  logic [4:0] mag [4];
  logic       sign [4];
  logic       first [4];
  logic       decision [4];

  always_comb
    for (int s = 0; s < 4; s++) begin
      ones_next[s] = ones[s] + 7'(popcount8(bits[s]));
      decision[s] = ones_next[s] > 7'd32;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {busy, done, step, words, settling} <= '0;
      fail_mask <= '0;
      for (int s = 0; s < 4; s++) {ones[s], mag[s], sign[s], first[s]} <= '0;
    end else if (start) begin
      busy <= 1'b1;
      done <= 1'b0;
      step <= '0;
      words <= '0;
      settling <= 1'b1;
      fail_mask <= '0;
      for (int s = 0; s < 4; s++) {ones[s], mag[s], sign[s], first[s]} <= '0;
    end else if (busy && valid) begin
      if (settling) begin
        words <= words + 4'd1;
        if (words == 4'(SETTLE_WORDS - 1)) begin
          settling <= 1'b0;
          words <= '0;
        end
      end else if (words != 4'(DECISION_WORDS - 1)) begin
        words <= words + 4'd1;
        for (int s = 0; s < 4; s++) ones[s] <= ones_next[s];
      end else begin
        words <= '0;
        settling <= 1'b1;
        step <= step + 3'd1;
        for (int s = 0; s < 4; s++) begin
          ones[s] <= '0;
          if (step == 3'd0) begin
            first[s] <= decision[s];
            sign[s] <= decision[s];
            mag[s] <= 5'b10000;
          end else begin
            // step k tries bit 5 - k
            if (decision[s] != first[s]) mag[s][3'd5 - step] <= 1'b0;
            if (step != 3'd5) mag[s][3'd4 - step] <= 1'b1;
          end
        end
        if (step == 3'd5) begin
          busy <= 1'b0;
          done <= 1'b1;
          for (int s = 0; s < 4; s++)
            fail_mask[s] <= decision[s] == first[s] && mag[s] == 5'd31;
        end
      end
    end

  assign trim_t0d = {sign[0], mag[0]};
  assign trim_t0e = {sign[1], mag[1]};
  assign trim_t1d = {sign[2], mag[2]};
  assign trim_t1e = {sign[3], mag[3]};

endmodule
