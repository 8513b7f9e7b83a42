// Lock and loss of lock from the window counts at the divide ratio.
module isslo_lock_detect #(
  parameter int unsigned QuietWindows = 256   // good windows that clear the edges gained or lost
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       done,
  input  logic [7:0] count,
  output logic       locked,   // four windows in a row counted 16
  output logic       lost      // two windows in a row off 16, or two edges gained or lost close together
);

  logic [2:0]        good;
  logic [1:0]        bad;
  logic              held;     // locked once since the last clear
  logic signed [3:0] drift;    // edges gained (positive) or lost since then
  logic signed [3:0] step;
  logic [$clog2(QuietWindows)-1:0] quiet;   // good windows since the last slip

  // EDGES GAINED OR LOST IN THIS WINDOW
  always_comb begin
    if (count > 8'd17)       step = 4'sd2;
    else if (count == 8'd17) step = 4'sd1;
    else if (count == 8'd16) step = 4'sd0;
    else if (count == 8'd15) step = -4'sd1;
    else                     step = -4'sd2;
  end

  // WINDOW HISTORY
  // A loop a few percent off frequency counts 15 and 16 by turns and never misses twice in a row, so the
  // edges gained or lost since lock are summed as well. An edge that meets a window boundary reads 15
  // then 17 and sums to zero. The sum is cleared after QuietWindows good windows in a row, so that two
  // isolated glitches far apart do not stop the clock, while a loop off frequency slips again well before.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      good  <= '0;
      bad   <= '0;
      held  <= 1'b0;
      drift <= '0;
      quiet <= '0;
    end else if (clear) begin
      good  <= '0;
      bad   <= '0;
      held  <= 1'b0;
      drift <= '0;
      quiet <= '0;
    end else if (done) begin
      if (count == 8'd16) begin
        bad <= '0;
        if (good != 3'd4) good <= good + 1'b1;
        if (good == 3'd3) held <= 1'b1;
        quiet <= quiet + 1'b1;
      end else begin
        good  <= '0;
        quiet <= '0;
        if (bad != 2'd2) bad <= bad + 1'b1;
      end
      if (count == 8'd16 && quiet == '1) drift <= '0;
      else if (held && drift < 4'sd2 && drift > -4'sd2) drift <= drift + step;
    end
  end

  assign locked = good == 3'd4;
  assign lost   = bad == 2'd2 || drift >= 4'sd2 || drift <= -4'sd2;

endmodule
