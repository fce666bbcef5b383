// Slicer threshold tracking.  On a transition an edge sample of 1 says that the signal
// at the crossing instant stood above the slicers' threshold, so a surplus of ones over
// zeros means the threshold sits low.  The surplus is summed over a window of words;
// past +bound the common trim code, which the top adds to all four slicers' calibrated
// trims, steps up one code (raising the threshold), past -bound down one code.  The
// first window that ends without a step, or with a step against the one before, marks
// the threshold settled until the next clear, so a wake does not wait for a window;
// from then on the windows are TRACK_WORDS long, which holds the code within about a
// code of the balance while the phase dithers.
module blams_threshold
  import blams_pkg::*;
#(
  parameter int ACQUIRE_WORDS = 32,
  parameter int ACQUIRE_BOUND = 8,   // about 0.7 code of the crossings' spread at tt
  parameter int TRACK_WORDS   = 256,
  parameter int TRACK_BOUND   = 64,
  parameter int LIMIT         = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [15:0] data,
  input  logic [15:0] edges,
  input  logic        enable,
  input  logic        clear,
  output logic signed [5:0] level,
  output logic        settled
);

  // the word registered first: a word of latency in a loop of 32- and 256-word windows,
  // and the FIFO's read mux stays out of this cone
  logic [15:0] data_q, edges_q;
  logic        valid_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {data_q, edges_q, valid_q} <= '0;
    else {data_q, edges_q, valid_q} <= {data, edges, valid};

  // transitions: position 0 is the previous word's bit 15, as in the phase detector
  logic        prev_d15, prev_e15, prev_ok;
  logic [16:0] d_ext;
  logic [15:0] e_ext, trans;
  logic signed [5:0] net;

  assign d_ext = {data_q, prev_d15};
  assign e_ext = {edges_q[14:0], prev_e15};

  always_comb
    for (int k = 0; k < 16; k++) trans[k] = d_ext[k] ^ d_ext[k+1] && (k > 0 || prev_ok);

  assign net = $signed({1'b0, popcount16(trans & e_ext)})
               - $signed({1'b0, popcount16(trans & ~e_ext)});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {prev_d15, prev_e15, prev_ok} <= '0;
    else if (valid_q) {prev_d15, prev_e15, prev_ok} <= {data_q[15], edges_q[15], 1'b1};
    else prev_ok <= 1'b0;

  // window sum and step: 256 words of 16 transitions at most fit in 13 bits and sign
  localparam int WW = $clog2(TRACK_WORDS);
  localparam logic signed [5:0] TOP = 6'(LIMIT), BOTTOM = -6'(LIMIT);

  logic [WW-1:0]      words;
  logic               last;
  logic               moved, raised;     // a step since the clear, its direction
  logic signed [13:0] upper, surplus, surplus_next;

  assign surplus_next = surplus + 14'(net);
  assign last = words == (settled ? WW'(TRACK_WORDS - 1) : WW'(ACQUIRE_WORDS - 1));
  assign upper = settled ? 14'(TRACK_BOUND) : 14'(ACQUIRE_BOUND);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {words, surplus, level, settled, moved, raised} <= '0;
    end else if (clear) begin
      {words, surplus, level, settled, moved, raised} <= '0;
    end else if (!enable) begin
      words <= '0;
      surplus <= '0;
    end else if (valid_q) begin
      if (last) begin
        words <= '0;
        surplus <= '0;
        if (surplus_next > upper && level < TOP) begin
          level <= level + 6'sd1;
          {moved, raised} <= 2'b11;
          if (moved && !raised) settled <= 1'b1;
        end else if (surplus_next < -upper && level > BOTTOM) begin
          level <= level - 6'sd1;
          {moved, raised} <= 2'b10;
          if (moved && raised) settled <= 1'b1;
        end else begin
          settled <= 1'b1;
        end
      end else begin
        words <= words + 1'b1;
        surplus <= surplus_next;
      end
    end

endmodule
