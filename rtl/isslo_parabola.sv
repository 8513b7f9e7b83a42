// Parabola through the band counts at the fast-end, closing and slow-end taps.
module isslo_parabola (
  input  logic [7:0]         fast,
  input  logic [7:0]         slow,
  input  logic [7:0]         middle,   // count at the closing tap
  output logic signed [10:0] curve,    // a
  output logic signed [10:0] lean      // -b
);

  // The filter's string places the closing tap halfway between the end taps, so with x the position from the
  // fast-end tap the parabola f(x) = fast + b x + a x^2 through f(1/2) = middle and f(1) = slow has
  //   a = 4 (fast - middle) - 2 (fast - slow),   b = (fast - slow) - 4 (fast - middle).
  logic signed [9:0] fall;
  logic signed [9:0] difference;

  assign fall       = $signed({2'b00, fast}) - $signed({2'b00, middle});
  assign difference = $signed({2'b00, fast}) - $signed({2'b00, slow});
  assign curve      = (11'(fall) <<< 2) - (11'(difference) <<< 1);
  assign lean       = (11'(fall) <<< 2) - 11'(difference);

endmodule
