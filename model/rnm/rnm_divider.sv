// Programmable divider of the ring, ratio 8 to 31, taking a new ratio at the start of each output period.
`timescale 1ps/1fs
module rnm_divider (
  input  logic       ring,
  input  logic [4:0] ratio,
  output logic       clk_div
);

  int count;
  int period;

  initial begin
    count = 0;
    period = 8;
    clk_div = 1'b0;
  end

  always @(posedge ring) begin
    count++;
    if (count >= period) begin
      count = 0;
      period = ratio < 8 ? 8 : int'(ratio);
      clk_div = 1'b1;
    end else if (count == period / 2) begin
      clk_div = 1'b0;
    end
  end

endmodule
