// Preset tap nearest the lock point with the closing-tap count taken from the square law.
module isslo_square_tap (
  input  logic [5:0] target,
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  output logic [1:0] tap      // 0 fast end, 1 slow end, 2 closing
);

  // With the closing-tap count slow + (fast - slow) / 4, rounded down, the parabola of isslo_parabola through
  // the three counts has exactly these values at a quarter and three quarters of the span, in d = fast - slow
  // and r = d mod 4:
  //   16 f(1/4) = 16 fast - 7 d - 3 r   and   16 f(3/4) = 16 slow + d - 3 r.
  // Both sides are kept positive, so no signed arithmetic is needed.
  logic [7:0]  difference;
  logic [12:0] level;
  logic [12:0] fast_side;
  logic [12:0] slow_side;

  assign difference = fast - slow;
  assign level      = 13'({target, 4'd0}) + 13'(difference[1:0]) * 13'd3;
  assign fast_side  = 13'({fast, 4'd0});
  assign slow_side  = 13'({slow, 4'd0}) + 13'(difference);

  always_comb begin
    if (fast <= slow) tap = 2'd2;
    else if (level + 13'(difference) * 13'd7 > fast_side) tap = 2'd0;
    else if (level < slow_side) tap = 2'd1;
    else tap = 2'd2;
  end

endmodule
