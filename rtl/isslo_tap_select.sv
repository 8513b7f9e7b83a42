// Preset tap nearest the lock point predicted from the counts at the three taps.
module isslo_tap_select (
  input  logic [5:0] target,
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [7:0] middle,  // count at the closing tap
  input  logic [7:0] close,   // closing tap position from the fast end, 1/256 of the span
  output logic [1:0] tap      // 0 fast end, 1 slow end, 2 closing
);

  // The parabola through the three counts is that of isslo_pump_trim, f(x) = fast + b x + a x^2 with
  // A = 256 a q, B = -65536 b q and q = close (256 - close) / 65536 > 0. The taps at x = 0, c and 1 split
  // x at c / 2 and (1 + c) / 2, which are X / 512 with X = close and 256 + close. There
  //   2^18 65536 q (f - target) = 2^18 close P (fast - target) - 512 B X + 256 A X^2,
  // so the target lies above f (fast-end side) where that is negative.
  logic [7:0]         difference;
  logic [14:0]        weight;
  logic signed [18:0] bend;
  logic signed [27:0] tilt;
  logic signed [9:0]  lead;       // fast - target
  logic [8:0]         fast_edge;  // X at the two boundaries
  logic [8:0]         slow_edge;
  logic signed [47:0] fast_side;
  logic signed [47:0] slow_side;

  assign difference = fast - slow;
  assign weight     = 15'(close) * (15'd256 - 15'(close));
  assign bend       = 19'sd256 * (19'(signed'({1'b0, fast})) - 19'(signed'({1'b0, middle})))
                      - 19'(signed'({1'b0, close})) * 19'(signed'({1'b0, difference}));
  assign tilt       = 28'(weight) * 28'(difference) + 28'sd256 * 28'(bend);
  assign lead       = 10'(signed'({1'b0, fast})) - 10'(signed'({3'b000, target}));
  assign fast_edge  = 9'(close);
  assign slow_edge  = 9'd256 + 9'(close);

  function automatic logic signed [47:0] above_curve(logic [8:0] edge_x);
    return 48'sd262144 * 48'(signed'({1'b0, weight})) * 48'(lead)
           - 48'sd512 * 48'(tilt) * 48'(signed'({1'b0, edge_x}))
           + 48'sd256 * 48'(bend) * 48'(signed'({1'b0, edge_x})) * 48'(signed'({1'b0, edge_x}));
  endfunction

  assign fast_side = above_curve(fast_edge);
  assign slow_side = above_curve(slow_edge);

  always_comb begin
    if (fast <= slow) tap = 2'd2;
    else if (fast_side < 0) tap = 2'd0;
    else if (slow_side > 0) tap = 2'd1;
    else tap = 2'd2;
  end

endmodule
