// Preset tap nearest the lock point predicted from the counts at the three taps.
module isslo_tap_select (
  input  logic [5:0] target,
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [7:0] middle,  // count at the closing tap
  output logic [1:0] tap      // 0 fast end, 1 slow end, 2 closing
);

  // The taps at x = 0, 1/2 and 1 split x at 1/4 and 3/4. The tuning curve is S-shaped, with its steepest part
  // between the fast-end and closing taps, so no curve through the three counts places those points well.
  // Instead each half is cut at a fixed share of its own fall, read off the measured curves of every band at
  // tt and ss_hot: f(1/4) lies 13/32 of the way from the fast-end count to the closing count (0.37 to 0.56
  // over the bands), and f(3/4) 19/32 of the way from the closing count to the slow-end count (0.58 to 0.63).
  localparam logic [4:0] FastCut = 5'd13;
  localparam logic [4:0] SlowCut = 5'd19;

  logic [7:0]  level;
  logic [12:0] fast_share;
  logic [12:0] fast_cut;
  logic [12:0] slow_share;
  logic [12:0] slow_cut;

  assign level      = 8'(target);
  assign fast_share = {fast - level, 5'd0};
  assign fast_cut   = 13'(fast - middle) * 13'(FastCut);
  assign slow_share = {middle - level, 5'd0};
  assign slow_cut   = 13'(middle - slow) * 13'(SlowCut);

  always_comb begin
    if (fast <= slow) tap = 2'd2;
    else if (level >= fast) tap = 2'd0;
    else if (level <= slow) tap = 2'd1;
    else if (level >= middle) tap = fast_share < fast_cut ? 2'd0 : 2'd2;
    else tap = slow_share > slow_cut ? 2'd1 : 2'd2;
  end

endmodule
