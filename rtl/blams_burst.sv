// Training burst request in the recovered word clock's domain.  dram_train is launched
// by the clock that writes the FIFO, so the word in which the DRAM's burst starts is
// a fixed count of recovered words after it, whatever the phase against clk100; that
// word is flagged and the flag travels through the FIFO with the data.
module blams_burst #(
  parameter int START_WORDS = 4
) (
  input  logic rck,
  input  logic rst_n,
  input  logic train_req,
  output logic dram_train,
  output logic start_flag
);

  logic       req;
  logic [5:0] count;

  blams_sync u_req_sync (.clk(rck), .rst_n(rst_n), .d(train_req), .q(req));

  always_ff @(posedge rck or negedge rst_n)
    if (!rst_n) begin
      dram_train <= 1'b0;
      count <= '0;
    end else begin
      dram_train <= req;
      if (!dram_train) count <= '0;
      else if (count != 6'h3f) count <= count + 6'd1;
    end

  assign start_flag = dram_train && count == 6'(START_WORDS);

endmodule
