// Two-flop synchroniser into the clock domain of clk.
module isslo_sync #(
  parameter int unsigned Width   = 1,
  parameter bit          Falling = 1'b0   // sample on the falling edge of clk
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] data_in,
  output logic [Width-1:0] data_out
);

  // The first stage may go metastable; the flow constrains every path into sync_stage1 by name.
  logic [Width-1:0] sync_stage1;
  logic [Width-1:0] sync_stage2;

  if (Falling) begin : gen_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        sync_stage1 <= '0;
        sync_stage2 <= '0;
      end else begin
        sync_stage1 <= data_in;
        sync_stage2 <= sync_stage1;
      end
    end
  end else begin : gen_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        sync_stage1 <= '0;
        sync_stage2 <= '0;
      end else begin
        sync_stage1 <= data_in;
        sync_stage2 <= sync_stage1;
      end
    end
  end

  assign data_out = sync_stage2;

endmodule
