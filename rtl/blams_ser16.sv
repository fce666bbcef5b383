// 16:8 stage from the core's clk100 words to bytes at clk200, bit 0 first.  clk100 and
// clk200 come from one divider, so the word and a toggle launched at clk100 are taken
// at the clk200 edge half a clk100 period later, which marks the first byte.
module blams_ser16 (
  input  logic        clk100,
  input  logic        rst100_n,
  input  logic [15:0] tx_word,
  input  logic        clk200,
  input  logic        rst200_n,
  output logic [7:0]  txd
);

  logic [15:0] word100;
  logic        toggle100;

  always_ff @(posedge clk100 or negedge rst100_n)
    if (!rst100_n) begin
      word100 <= '0;
      toggle100 <= 1'b0;
    end else begin
      word100 <= tx_word;
      toggle100 <= ~toggle100;
    end

  logic       toggle_seen;
  logic [7:0] high;

  always_ff @(posedge clk200 or negedge rst200_n)
    if (!rst200_n) begin
      toggle_seen <= 1'b0;
      high <= '0;
      txd <= '0;
    end else begin
      toggle_seen <= toggle100;
      if (toggle100 != toggle_seen) begin
        txd <= word100[7:0];
        high <= word100[15:8];
      end else begin
        txd <= high;
      end
    end

endmodule
