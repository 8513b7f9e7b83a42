// Preset tap nearest the lock point predicted from the two end counts.
module isslo_tap_select (
  input  logic [5:0] target,
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [7:0] close,   // closing tap position from the fast end, 1/256 of the span
  input  logic       curve,   // 1: square law between the taps, 0: straight line
  output logic [1:0] tap      // 0 fast end, 1 slow end, 2 closing
);

  // The lock point sits where r = (target - slow) / (fast - slow) equals 1 - x (straight line) or
  // (1 - x)^2 (square law), x being the position from the fast-end tap. The taps at 0, close and 1
  // split x at close / 2 and (1 + close) / 2, and these boundaries are compared in r, scaled by 2^18.
  logic [7:0]  difference;
  logic [7:0]  above;
  logic [9:0]  fast_side;    // 1 - x at the boundaries, 1/512
  logic [9:0]  slow_side;
  logic [18:0] fast_limit;   // r at the boundaries, 2^-18
  logic [18:0] slow_limit;

  assign difference = fast - slow;
  assign fast_side  = 10'd512 - 10'(close);
  assign slow_side  = 10'd256 - 10'(close);

  always_comb begin
    if ({2'b00, target} <= slow) above = '0;
    else if ({2'b00, target} >= fast) above = difference;
    else above = 8'(target) - slow;
  end

  assign fast_limit = curve ? 19'(fast_side * fast_side) : {fast_side, 9'd0};
  assign slow_limit = curve ? 19'(slow_side * slow_side) : {slow_side, 9'd0};

  always_comb begin
    if (fast <= slow)
      tap = 2'd2;
    else if (27'({above, 18'd0}) > 27'(fast_limit) * 27'(difference))
      tap = 2'd0;
    else if (27'({above, 18'd0}) < 27'(slow_limit) * 27'(difference))
      tap = 2'd1;
    else
      tap = 2'd2;
  end

endmodule
