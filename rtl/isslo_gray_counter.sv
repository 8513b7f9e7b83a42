// Free-running Gray-coded count of divider edges.
module isslo_gray_counter #(
  parameter int unsigned Width = 8
) (
  input  logic             clk_div,
  input  logic             rst_n,     // synchronous to clk_div on release
  output logic [Width-1:0] gray
);

  logic [Width-1:0] binary;
  logic [Width-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // The code is taken from flops so that only one bit moves at each edge.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
