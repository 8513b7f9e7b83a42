// Band choice from the calibration counts.
module isslo_band_search (
  input  logic [5:0] target,          // 2N, the count at lock
  input  logic [7:0] band8,           // band 8 at the fast-end tap
  input  logic [7:0] slow_fraction,   // expected slow-end count over fast-end count, 1/256
  input  logic [3:0] band,            // band measured at both end taps
  input  logic [7:0] fast,
  input  logic [7:0] slow,
  input  logic [7:0] other_fast,      // its neighbour, when measured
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
  logic [7:0] numerator;
  logic [7:0] denominator;
  logic [7:0] other_numerator;
  logic [7:0] other_denominator;

  always_comb begin
    if (product < 16'(target_squared)) begin
      numerator   = fast;
      denominator = 8'(target);
    end else begin
      numerator   = 8'(target);
      denominator = slow;
    end
    if (other_fast * other_slow < 16'(target_squared)) begin
      other_numerator   = other_fast;
      other_denominator = 8'(target);
    end else begin
      other_numerator   = 8'(target);
      other_denominator = other_slow;
    end
  end

  assign other_better = 16'(other_numerator) * 16'(denominator) > 16'(numerator) * 16'(other_denominator);

endmodule
