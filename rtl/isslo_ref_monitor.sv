// Flags a lost reference from the divider clock, which keeps running without it.
module isslo_ref_monitor #(
  parameter int unsigned Timeout = 64   // divider cycles without a reference toggle
) (
  input  logic clk_ref,
  input  logic ref_rst_n,   // synchronous to clk_ref on release
  input  logic clk_div,
  input  logic div_rst_n,   // synchronous to clk_div on release
  output logic ref_lost     // clk_div domain, from a flop
);

  localparam int unsigned CountWidth = $clog2(Timeout + 1);

  // REFERENCE TOGGLE
  // The toggle changes every eight reference cycles, so its half period (32 ns) is longer than the slowest
  // divider period met in service and a sampled toggle cannot alias to a constant.
  logic [2:0] prescale;
  logic       toggle;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      prescale <= '0;
      toggle   <= 1'b0;
    end else begin
      prescale <= prescale + 1'b1;
      if (prescale == 3'd7) toggle <= !toggle;
    end
  end

  // DIVIDER DOMAIN
  logic                  toggle_sync;
  logic                  toggle_seen;
  logic [CountWidth-1:0] quiet;

  isslo_sync #(.Width(1), .Falling(1'b0)) u_toggle_sync (
    .clk     (clk_div),
    .rst_n   (div_rst_n),
    .data_in (toggle),
    .data_out(toggle_sync)
  );

  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_seen <= 1'b0;
      quiet       <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        quiet    <= '0;
        ref_lost <= 1'b0;
      end else if (quiet == CountWidth'(Timeout)) begin
        ref_lost <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

endmodule
