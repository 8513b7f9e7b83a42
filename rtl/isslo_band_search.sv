// Band choice from the calibration counts.
module isslo_band_search (
  input  logic [5:0] target,          // 2N, the count at lock
  input  logic [7:0] band8,           // band 8 at the fast-end tap
  input  logic [7:0] slow_fraction,   // expected slow-end count over fast-end count, 1/256
  input  logic [3:0] band,            // band measured at both end taps
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [3:0] other_band,      // its neighbour, when measured
  input  logic [7:0] other_fast,
  input  logic [7:0] other_slow,
  output logic [3:0] predicted,
  output logic       step_up,
  output logic       step_down,
  output logic       other_better
);

  // A band's margin is min(fast / target, target / slow); above 1 the band holds the target. Frequency
  // scales with slice count, so band k runs at k/8 of band 8. Bands k and k + 1 then hold the target
  // equally well where 16384 target^2 = slow_fraction k (k + 1) band8^2, and the predicted band is the
  // lowest k whose boundary lies at or above the target.

  // PREDICTION
  logic [11:0] target_squared;
  logic [23:0] band8_squared;

  assign target_squared = target * target;
  assign band8_squared  = slow_fraction * (band8 * band8);

  always_comb begin
    predicted = 4'd8;
    for (int k = 7; k >= 1; k--) begin
      if (30'({target_squared, 14'd0}) <= 30'(band8_squared) * 30'(k * (k + 1))) predicted = 4'(k);
    end
  end

  // NEIGHBOUR
  // The neighbour's counts are taken as this band's scaled by slice count.
  logic [15:0] product;
  logic [14:0] weighted_target;

  assign product         = fast * slow;
  assign weighted_target = band * target_squared;

  assign step_up   = band < 4'd8 && 20'(weighted_target) > 20'(product) * 20'(band + 4'd1);
  assign step_down = band > 4'd1 && 20'(weighted_target) < 20'(product) * 20'(band - 4'd1);

  // MARGIN
  // Two bands whose margins lie within one count of each other tie, and the lower band then wins, as in
  // the coverage analysis: the lower band's limiting count is moved one count toward more margin (fast + 1
  // or slow - 1) before the two ratios are compared. Near the target one count moves a margin by 1/2N.
  logic       other_lower;
  logic       fast_limited;
  logic       other_fast_limited;
  logic [8:0] numerator;
  logic [7:0] denominator;
  logic [8:0] other_numerator;
  logic [7:0] other_denominator;

  assign other_lower        = other_band < band;
  assign fast_limited       = product < 16'(target_squared);
  assign other_fast_limited = other_fast * other_slow < 16'(target_squared);

  always_comb begin
    if (fast_limited) begin
      numerator   = 9'(fast) + 9'(!other_lower);
      denominator = 8'(target);
    end else begin
      numerator   = 9'(target);
      denominator = slow - 8'(!other_lower && slow != 8'd0);
    end
    if (other_fast_limited) begin
      other_numerator   = 9'(other_fast) + 9'(other_lower);
      other_denominator = 8'(target);
    end else begin
      other_numerator   = 9'(target);
      other_denominator = other_slow - 8'(other_lower && other_slow != 8'd0);
    end
  end

  // The lower band also wins an exact tie.
  logic [16:0] other_side;
  logic [16:0] this_side;

  assign other_side   = 17'(other_numerator) * 17'(denominator);
  assign this_side    = 17'(numerator) * 17'(other_denominator);
  assign other_better = other_lower ? other_side >= this_side : other_side > this_side;

endmodule
