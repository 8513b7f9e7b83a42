// Counts divider edges in windows of 16 reference cycles.
module isslo_window #(
  parameter int unsigned Width = 8
) (
  input  logic             clk_ref,
  input  logic             rst_n,
  input  logic [Width-1:0] gray,     // clk_div domain
  input  logic             run,      // windows follow one another while high
  output logic [Width-1:0] count,
  output logic             done,     // one reference cycle after each window
  output logic             ending    // samples of the running window are all taken
);

  // Every window opens and closes on the falling edge of clk_ref, so at lock the divider edges, which
  // follow the rising edge, lie 2 ns from both boundaries. The synchroniser adds two cycles of delay to
  // both ends of a window alike.

  // SAMPLE
  logic [Width-1:0] gray_sync;
  logic [Width-1:0] edges;

  isslo_sync #(.Width(Width), .Falling(1'b1)) u_gray_sync (
    .clk     (clk_ref),
    .rst_n   (rst_n),
    .data_in (gray),
    .data_out(gray_sync)
  );

  for (genvar i = 0; i < Width; i++) begin : gen_binary
    assign edges[i] = ^(gray_sync >> i);
  end

  // WINDOW
  logic             active;
  logic [3:0]       cycle;
  logic [Width-1:0] opening;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      active  <= 1'b0;
      cycle   <= '0;
      opening <= '0;
      count   <= '0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!run) begin
        active <= 1'b0;
      end else if (!active) begin
        active  <= 1'b1;
        cycle   <= '0;
        opening <= edges;
      end else begin
        cycle <= cycle + 1'b1;
        if (cycle == 4'd15) begin
          count   <= edges - opening;
          opening <= edges;
          done    <= 1'b1;
        end
      end
    end
  end

  // The last sample of a window is taken two falling edges before it closes
  assign ending = active && cycle == 4'd14;

endmodule
