// Reset that asserts at once and releases on an edge of clk.
module isslo_reset_sync (
  input  logic clk,
  input  logic rst_n,     // asynchronous
  output logic sync_rst_n
);

  logic release_stage1;
  logic release_stage2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_stage1 <= 1'b0;
      release_stage2 <= 1'b0;
    end else begin
      release_stage1 <= 1'b1;
      release_stage2 <= release_stage1;
    end
  end

  assign sync_rst_n = release_stage2;

endmodule
