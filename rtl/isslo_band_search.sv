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

  // A band's margin is min(fast - target, target - slow) in counts, which is the coverage margin as a share
  // of the target, times 2N. The lower band wins a tie, as in the coverage analysis, since it draws less
  // power. Frequency scales with slice count, so band k runs at k/8 of band 8, and its neighbours' counts
  // are taken as this band's times (k - 1)/k and (k + 1)/k until they are measured.

  // PREDICTION
  // Bands k and k + 1 hold the target equally well where 16 target = band8 (k + slow_fraction (k + 1)), and
  // the predicted band is the lowest k whose boundary lies at or above the target.
  logic [17:0] target_weight;

  assign target_weight = {target, 12'd0};

  always_comb begin
    predicted = 4'd8;
    for (int k = 7; k >= 1; k--) begin
      if (21'(target_weight) <= 21'(band8) * 21'(12'(k * 256) + 12'(slow_fraction) * 12'(k + 1)))
        predicted = 4'(k);
    end
  end

  // NEIGHBOUR
  // Margins here are k times the margin in counts, for band k's own counts and for the estimate of either
  // neighbour.
  logic signed [12:0] scaled_target;
  logic signed [12:0] own_fast;
  logic signed [12:0] own_slow;
  logic signed [12:0] lower_fast;
  logic signed [12:0] lower_slow;
  logic signed [12:0] upper_fast;
  logic signed [12:0] upper_slow;
  logic signed [12:0] own_margin;
  logic signed [12:0] lower_margin;
  logic signed [12:0] upper_margin;

  assign scaled_target = 13'(band * target);
  assign own_fast      = 13'(band * fast);
  assign own_slow      = 13'(band * slow);
  assign lower_fast    = own_fast - 13'(fast);
  assign lower_slow    = own_slow - 13'(slow);
  assign upper_fast    = own_fast + 13'(fast);
  assign upper_slow    = own_slow + 13'(slow);

  assign own_margin   = least(own_fast - scaled_target, scaled_target - own_slow);
  assign lower_margin = least(lower_fast - scaled_target, scaled_target - lower_slow);
  assign upper_margin = least(upper_fast - scaled_target, scaled_target - upper_slow);

  assign step_up   = band < 4'd8 && upper_margin > own_margin;
  assign step_down = band > 4'd1 && lower_margin >= own_margin;

  // MARGIN
  // The neighbour is the lower band exactly when the search stepped down, since the band's own counts
  // are held while the neighbour is measured.
  logic signed [9:0] margin;
  logic signed [9:0] other_margin;

  assign margin       = 10'(least(13'(fast) - 13'(target), 13'(target) - 13'(slow)));
  assign other_margin = 10'(least(13'(other_fast) - 13'(target), 13'(target) - 13'(other_slow)));
  assign other_better = other_margin > margin || (other_margin == margin && step_down);

  function automatic logic signed [12:0] least(logic signed [12:0] a, logic signed [12:0] b);
    return a < b ? a : b;
  endfunction

endmodule
