// Preset tap nearest the lock point predicted from the counts at the three taps.
module isslo_tap_select (
  input  logic [5:0] target,
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [7:0] middle,  // count at the closing tap
  output logic [1:0] tap      // 0 fast end, 1 slow end, 2 closing
);

  // The taps at x = 0, 1/2 and 1 split x at 1/4 and 3/4, where the parabola of isslo_parabola gives
  //   16 f(1/4) = 16 fast + 4 b + a   and   16 f(3/4) = 16 fast + 12 b + 9 a.
  logic signed [10:0] curve;
  logic signed [10:0] lean;
  logic signed [15:0] fast_edge;
  logic signed [15:0] slow_edge;
  logic signed [15:0] level;

  isslo_parabola u_parabola (
    .fast  (fast),
    .slow  (slow),
    .middle(middle),
    .curve (curve),
    .lean  (lean)
  );

  assign level     = $signed({6'b000000, target, 4'd0});
  assign fast_edge = $signed({4'b0000, fast, 4'd0}) - (16'(lean) <<< 2) + 16'(curve);
  assign slow_edge = $signed({4'b0000, fast, 4'd0}) - 16'(lean) * 16'sd12 + 16'(curve) * 16'sd9;

  always_comb begin
    if (fast <= slow) tap = 2'd2;
    else if (level > fast_edge) tap = 2'd0;
    else if (level < slow_edge) tap = 2'd1;
    else tap = 2'd2;
  end

endmodule
