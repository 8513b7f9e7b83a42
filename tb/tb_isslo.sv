// Self-checking bench of isslo_ctrl closed around the real-number models.
`timescale 1ps/1fs
module tb_isslo;

  localparam real ReferencePeriod = 4000.0;     // ps
  localparam real TargetStep = 250.0e6;         // Hz a unit of ratio
  localparam real Microsecond = 1.0e6;          // ps

  localparam logic [11:0] CtrlAddress = 12'h000;
  localparam logic [11:0] StatusAddress = 12'h004;
  localparam logic [11:0] FailCauseAddress = 12'h008;

  // CLOCK, RESET AND SUPPLY
  logic clk_ref;
  logic rst_n;
  logic reference_stopped;
  real  vdd;
  real  frequency_scale;
  real  reference_advance;                      // ps taken off the next low half, once

  initial begin
    clk_ref = 1'b0;
    reference_advance = 0.0;
  end

  always begin
    real half;
    half = ReferencePeriod / 2.0;
    if (clk_ref == 1'b0 && reference_advance != 0.0) begin
      half -= reference_advance;
      reference_advance = 0.0;
    end
    #(half);
    clk_ref = reference_stopped ? 1'b0 : ~clk_ref;
  end

  // CONTROL LOGIC
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [11:0] paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [7:0]  band_en;
  logic [4:0]  ratio;
  logic [5:0]  icp_code;
  logic        pump_en;
  logic        preset_en;
  logic [1:0]  preset_sel;
  logic [1:0]  hold_sel;
  logic        pd;
  logic        clk_en;
  logic        lock;
  logic        fail;
  logic        clk_div;

  isslo_ctrl dut (
    .clk_ref, .rst_n, .clk_div,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band_en, .ratio, .icp_code, .pump_en, .preset_en, .preset_sel, .hold_sel, .pd, .clk_en, .lock, .fail
  );

  // MODELS
  // A ratio step reaches the divider without the logic, which keeps its band and pump code through it.
  logic       ratio_forced;
  logic [4:0] forced_ratio;
  logic [4:0] divider_ratio;

  assign divider_ratio = ratio_forced ? forced_ratio : ratio;

  logic ring;
  logic divider_out;
  logic up;
  logic dn;
  logic correction_strobe;
  logic discharge;
  real  vctrl;
  real  hold_voltage;
  real  frequency;
  real  current;
  real  correction;
  real  phase_error;

  rnm_oscillator oscillator (.band_en, .vctrl, .vdd, .frequency_scale, .ring, .frequency);
  rnm_divider divider (.ring, .ratio(divider_ratio), .clk_div(divider_out));
  rnm_detector_pump detector (.clk_ref, .clk_div(divider_out), .icp_code, .pump_en, .pd, .vdd, .up, .dn, .current,
                              .correction, .correction_strobe, .phase_error);
  rnm_filter filter (.current, .correction, .correction_strobe, .preset_en, .preset_sel, .hold_sel, .vdd,
                     .sample(ring), .discharge, .vctrl, .hold_voltage);

  // DIVIDER PATH TO THE LOGIC
  // The skew delays only the logic's copy of the divider output, so the loop keeps its lock point while the
  // edge moves against the count windows. A transport delay needs one delayed assignment for each edge.
  logic divider_skewed;
  logic divider_stuck;
  real  divider_skew;

  always @(posedge divider_out) begin
    if (divider_skew > 0.0) divider_skewed <= #(divider_skew) 1'b1;
    else divider_skewed = 1'b1;
  end

  always @(negedge divider_out) begin
    if (divider_skew > 0.0) divider_skewed <= #(divider_skew) 1'b0;
    else divider_skewed = 1'b0;
  end

  assign clk_div = divider_stuck ? 1'b0 : divider_skewed;

  // RESULTS
  string   failed_checks[$];
  string   missed_cases[$];
  int      failures;
  int      low_supply_fail_bit;

  string   case_figures;                        // printed after the verdict of the case

  function automatic void check_failed(string check, string message);
    foreach (failed_checks[k]) if (failed_checks[k] == check) return;
    failed_checks.push_back(check);
    failures++;
    $display("  %s: %s (%0.3f us) FAIL", check, message, $realtime / Microsecond);
  endfunction

  function automatic void expect_true(string check, bit condition, string message);
    if (!condition) check_failed(check, message);
  endfunction

  // ASSERTIONS
  // clk_en must already be low, from an earlier time step, at every band change (other than power-down)
  // and tap change, and it must stay low until lock. A ratio increase moves the ring only through the loop,
  // so clk_en may fall on the same edge.
  realtime    clk_en_fall_time;
  bit         search_open;
  logic [7:0] last_band_en;
  logic [4:0] last_ratio;
  logic [1:0] last_preset_sel;
  logic [1:0] last_hold_sel;
  logic       last_preset_en;
  int         gated_changes;

  initial begin
    clk_en_fall_time = 0.0;
    search_open = 1'b0;
    last_band_en = '0;
    last_ratio = '0;
    last_preset_sel = '0;
    last_hold_sel = '0;
    last_preset_en = 1'b0;
    gated_changes = 0;
  end

  function automatic void gated_change(string what);
    gated_changes++;
    search_open = 1'b1;
    if (clk_en || clk_en_fall_time >= $realtime) check_failed("clk_en_low_across_changes", {"clk_en high at ", what});
  endfunction

  always @(negedge clk_en) clk_en_fall_time = $realtime;

  always @(band_en or preset_en or preset_sel or hold_sel) begin
    if (rst_n) begin
      if (band_en != last_band_en && band_en != 8'd0) gated_change("a band change");
      if (preset_en && !last_preset_en) gated_change("a preset");
      if (preset_en && (preset_sel != last_preset_sel || hold_sel != last_hold_sel)) gated_change("a tap change");
    end
    last_band_en = band_en;
    last_preset_sel = preset_sel;
    last_hold_sel = hold_sel;
    last_preset_en = preset_en;
  end

  always @(ratio) begin
    if (rst_n && ratio > last_ratio) begin
      gated_changes++;
      search_open = 1'b1;
      #1;
      if (clk_en) check_failed("clk_en_low_across_changes", "clk_en high after a ratio increase");
    end
    last_ratio = ratio;
  end

  always @(posedge lock) search_open = 1'b0;

  always @(posedge clk_en) begin
    if (!lock || search_open) check_failed("clk_en_low_across_changes", "clk_en rose before lock");
  end

  // With clk_en high the ring must never run 2% above the selected rate, or above the previous one while
  // an in-band step down settles. The step cases drive the divider from the bench, so the logic does not
  // hold the rate there and the check is left out while the ratio is forced.
  int previous_ratio;
  int overspeed_checks;

  initial begin
    previous_ratio = 0;
    overspeed_checks = 0;
  end

  always @(posedge ring) begin
    if (clk_en && !ratio_forced) begin
      overspeed_checks++;
      if (frequency > 1.02 * TargetStep * (target_ratio > previous_ratio ? target_ratio : previous_ratio))
        check_failed("clk_out_within_rate", $sformatf("ring at %0.3f GHz with clk_en high", frequency * 1.0e-9));
    end
  end

  // COUNTS AND FAIL
  // The loop is checked from the second reference cycle of fail, since the logic presets it on the edge
  // after the one that sets fail.
  int count_samples;
  bit fail_before;

  initial begin
    count_samples = 0;
    fail_before = 1'b0;
  end

  always @(pump_en or preset_en) begin
    if (rst_n && pump_en && preset_en) check_failed("pump_en_low_during_counts", "pump_en and preset_en both high");
  end

  always @(negedge clk_ref) begin
    if (rst_n && (preset_en || ratio == 5'd8)) begin
      count_samples++;
      if (pump_en) check_failed("pump_en_low_during_counts", "pump_en high during a count");
    end
    if (rst_n && fail && fail_before && (pump_en || clk_en || !preset_en))
      check_failed("fail_leaves_loop_preset", "fail set with the pump on, the output running or the loop released");
    fail_before = rst_n && fail;
  end

  // EVENT TIMES
  realtime write_time;
  realtime lock_time;
  realtime release_time;
  realtime last_unsettled_time;
  realtime last_divider_edge;
  int      lock_falls;
  int      presets;
  int      released_tap;
  int      target_ratio;

  initial begin
    write_time = 0.0;
    lock_time = 0.0;
    release_time = 0.0;
    last_unsettled_time = 0.0;
    last_divider_edge = 0.0;
    lock_falls = 0;
    presets = 0;
    released_tap = 0;
    target_ratio = 20;
  end

  int      fail_rises;
  int      lock_rises;

  initial begin
    fail_rises = 0;
    lock_rises = 0;
  end

  always @(posedge lock) lock_time = $realtime;
  always @(posedge lock) lock_rises++;
  always @(posedge fail) fail_rises++;
  always @(negedge lock) lock_falls++;
  always @(posedge preset_en) presets++;
  always @(negedge preset_en) begin
    release_time = $realtime;
    released_tap = int'(preset_sel);
  end

  // SEARCHES
  // A search counts more than one band or tap with the divider at 8, where a step in band counts one tap of
  // the band in use before it closes. The band of the first preset after a write shows which one began.
  int         search_starts;
  bit         counting;
  bit         searching;
  int         counted_band;
  logic [1:0] counted_tap;
  bit         watch_preset;
  int         first_preset_band;

  initial begin
    search_starts = 0;
    counting = 1'b0;
    searching = 1'b0;
    counted_band = 0;
    counted_tap = '0;
    watch_preset = 1'b0;
    first_preset_band = 0;
  end

  always @(negedge clk_ref) begin
    if (rst_n && preset_en && ratio == 5'd8) begin
      if (counting && !searching && ($countones(band_en) != counted_band || preset_sel != counted_tap)) begin
        searching = 1'b1;
        search_starts++;
      end
      counting = 1'b1;
      counted_band = $countones(band_en);
      counted_tap = preset_sel;
    end else begin
      counting = 1'b0;
      searching = 1'b0;
    end
  end

  always @(posedge preset_en) begin
    if (watch_preset) first_preset_band = $countones(band_en);
    watch_preset = 1'b0;
  end

  // Divider periods
  always @(posedge divider_out) begin
    real period;
    period = $realtime - last_divider_edge;
    if (period > 1.001 * ReferencePeriod || period < 0.999 * ReferencePeriod) last_unsettled_time = $realtime;
    last_divider_edge = $realtime;
  end

  int      ring_edges;
  realtime last_ring_edge;

  initial begin
    ring_edges = 0;
    last_ring_edge = 0.0;
  end

  always @(posedge ring) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  // TRACE
  bit trace;

  always @(band_en or ratio or icp_code or preset_en or preset_sel or hold_sel or pump_en or clk_en or lock
           or fail) begin
    if (trace)
      $display("  %10.3f us band %0d ratio %0d code %0d preset %b/%0d/%0d pump %b clk_en %b lock %b fail %b",
               $realtime / Microsecond, $countones(band_en), ratio, icp_code, preset_en, preset_sel, hold_sel,
               pump_en, clk_en, lock, fail);
  end

  // WATCHDOG
  // Every case and every line of the sweep begins with a cold start, so the limit runs from the last one.
  realtime cold_start_time;

  initial cold_start_time = 0.0;

  always begin
    #(10.0 * Microsecond);
    if ($realtime - cold_start_time > 2000.0 * Microsecond)
      $fatal(1, "error the bench ran past 2 ms of simulated time since its last cold start");
  end

  // BUS
  task automatic apb_write(logic [11:0] address, logic [31:0] data);
    @(posedge clk_ref);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    do @(posedge clk_ref); while (!pready);
    expect_true("apb_access", !pslverr, $sformatf("write to 0x%03h answered with pslverr", address));
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(logic [11:0] address, output logic [31:0] data);
    @(posedge clk_ref);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    do @(posedge clk_ref); while (!pready);
    expect_true("apb_access", !pslverr, $sformatf("read of 0x%03h answered with pslverr", address));
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_ratio(int value);
    previous_ratio = target_ratio;
    target_ratio = value;
    apb_write(CtrlAddress, 32'h1 | (32'(value) << 8));
    write_time = $realtime;
    repeat (4) @(posedge clk_ref);
  endtask

  // TABLE FIGURES
  function automatic real tap_frequency(int band, int tap, real supply);
    return frequency_scale * rnm_parameters::band_frequency(band, rnm_parameters::tap_voltage[tap] * supply
           / rnm_parameters::vdd_nominal) * rnm_parameters::supply_factor(supply);
  endfunction

  // Margin of a band: how far the target lies inside its counted range, as the smaller of the two ratios
  // less one (0.05 is 5% inside).
  function automatic real band_margin(int band, real target);
    real fast_margin = tap_frequency(band, 0, vdd) / target;
    real slow_margin = target / tap_frequency(band, 1, vdd);
    return (fast_margin < slow_margin ? fast_margin : slow_margin) - 1.0;
  endfunction

  function automatic int best_band(real target);
    int best = 1;
    for (int band = 2; band <= 8; band++) if (band_margin(band, target) > band_margin(best, target)) best = band;
    return best;
  endfunction

  // Detector lock point
  function automatic real lock_phase(int code);
    real low = -2.0e-9;
    real high = 2.0e-9;
    for (int k = 0; k < 60; k++) begin
      real middle = 0.5 * (low + high);
      if (rnm_parameters::detector_charge(code, middle) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Loop gain against code 32 at 12 GHz/V, N = 20 and the table's supply
  function automatic real loop_gain_ratio(int band, int code, int ratio_value, real voltage);
    real step = 2.0e-3;
    real kvco = (tap_frequency_at(band, voltage + step) - tap_frequency_at(band, voltage - step)) / (2.0 * step);
    if (kvco < 0.0) kvco = -kvco;
    return rnm_parameters::pump_current(code) * rnm_parameters::pump_supply_factor(vdd) * kvco / ratio_value
           / (rnm_parameters::pump_current(rnm_parameters::NominalCode) * 12.0e9 / 20.0);
  endfunction

  function automatic real tap_frequency_at(int band, real voltage);
    return frequency_scale * rnm_parameters::band_frequency(band, voltage) * rnm_parameters::supply_factor(vdd);
  endfunction

  // SET-UP
  string parameter_file;
  string ss_hot_file;

  task automatic load_table(string file);
    string error = rnm_parameters::load(file);
    if (error != "") $fatal(1, "error %s", error);
  endtask

  task automatic cold_start(real supply = 0.0, real scale = 1.0);
    cold_start_time = $realtime;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    reference_stopped = 1'b0;
    divider_stuck = 1'b0;
    divider_skew = 0.0;
    ratio_forced = 1'b0;
    forced_ratio = '0;
    vdd = supply > 0.0 ? supply : rnm_parameters::vdd_nominal;
    frequency_scale = scale;
    discharge = 1'b1;
    repeat (4) @(posedge clk_ref);
    discharge = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    lock_falls = 0;
    presets = 0;
  endtask

  // WAITS
  task automatic wait_lock_or_fail(real limit_us, output bit locked);
    realtime deadline = $realtime + limit_us * Microsecond;
    while (!lock && !fail && $realtime < deadline) #(1000.0);
    locked = lock && !fail;
  endtask

  task automatic wait_fail(real limit_us, output bit failed);
    realtime deadline = $realtime + limit_us * Microsecond;
    while (!fail && $realtime < deadline) #(1000.0);
    failed = fail;
  endtask

  // Lock, 1 us of settling, then 1 us of checks
  task automatic expect_lock(string check, real limit_us, bit settle_first = 1'b1);
    bit      locked;
    int      falls;
    int      edges;
    realtime first_edge;
    real     measured;
    real     target;
    real     lock_point;
    real     worst;

    wait_lock_or_fail(limit_us, locked);
    if (!locked) begin
      check_failed(check, fail ? "fail set instead of lock" : $sformatf("no lock within %0.1f us", limit_us));
      return;
    end
    falls = lock_falls;
    if (settle_first) #(Microsecond);

    lock_point = lock_phase(int'(icp_code));
    worst = 0.0;
    edges = ring_edges;
    first_edge = last_ring_edge;
    repeat (250) begin
      #(ReferencePeriod);
      if (phase_error - lock_point > worst) worst = phase_error - lock_point;
      if (lock_point - phase_error > worst) worst = lock_point - phase_error;
    end

    target = target_ratio * TargetStep;
    measured = last_ring_edge > first_edge ? (ring_edges - edges) / ((last_ring_edge - first_edge) * 1.0e-12) : 0.0;
    expect_true(check, lock_falls == falls && lock && !fail, "lock did not hold");
    expect_true(check, measured > 0.9995 * target && measured < 1.0005 * target,
                $sformatf("ring at %0.4f GHz against %0.4f GHz", measured * 1.0e-9, target * 1.0e-9));
    expect_true(check, worst < 250.0e-12, $sformatf("phase error %0.1f ps from the lock point", worst * 1.0e12));
  endtask

  // The band kept must hold the target and have the most margin. Two counts of 2N, one at each end tap,
  // are allowed for the quantisation of the search.
  task automatic expect_band_holds_target(string check);
    int  band = $countones(band_en);
    int  best;
    real target = target_ratio * TargetStep;
    best = best_band(target);
    expect_true(check, band_margin(band, target) > 0.0,
                $sformatf("band %0d does not hold %0.2f GHz", band, target * 1.0e-9));
    expect_true("most_margin",
                band == best || band_margin(band, target) > band_margin(best, target) - 1.0 / target_ratio,
                $sformatf("band %0d kept with %0.1f%% of margin where band %0d has %0.1f%%", band,
                          100.0 * band_margin(band, target), best, 100.0 * band_margin(best, target)));
  endtask

  task automatic expect_loop_gain(string check);
    real gain = loop_gain_ratio($countones(band_en), int'(icp_code), target_ratio, vctrl);
    $display("  band %0d, icp_code %0d, vctrl %0.4f V, loop gain x%0.2f of nominal", $countones(band_en), icp_code,
             vctrl, gain);
    expect_true(check, gain > 0.67 && gain < 1.6, $sformatf("trimmed gain x%0.2f of nominal", gain));
  endtask

  // The preset tap is judged against the lock voltage, so a tap within NearTap of the nearest one passes: the
  // counts place the lock point to about a count, a few millivolts on the steepest curves.
  localparam real NearTap = 0.005;

  task automatic expect_nearest_tap(string check);
    real distance[3];
    real nearest = 1.0;
    foreach (distance[k]) begin
      distance[k] = vctrl - rnm_parameters::tap_voltage[k];
      if (distance[k] < 0.0) distance[k] = -distance[k];
      if (distance[k] < nearest) nearest = distance[k];
    end
    $display("  preset tap %0d at %0.1f mV from the lock point, nearest tap %0.1f mV", released_tap,
             1.0e3 * distance[released_tap], 1.0e3 * nearest);
    expect_true(check, distance[released_tap] <= nearest + NearTap,
                $sformatf("tap %0d preset %0.1f mV from the lock point, %0.1f mV farther than the nearest tap",
                          released_tap, 1.0e3 * distance[released_tap], 1.0e3 * (distance[released_tap] - nearest)));
  endtask

  // CASES
  task automatic case_ratio(int value);
    cold_start();
    write_ratio(value);
    expect_lock("lock", 10.0);
    expect_band_holds_target("band_holds_target");
    expect_loop_gain("loop_gain_trimmed");
    expect_nearest_tap("nearest_tap");
    $display("  lock %0.3f us after the write, search %0.3f us", (lock_time - write_time) / Microsecond,
             (release_time - write_time) / Microsecond);
  endtask

  task automatic expect_cause_slow();
    logic [31:0] cause;
    apb_read(FailCauseAddress, cause);
    $display("  fail cause %b (timeout, zero, slow)", cause[2:0]);
    expect_true("fail_cause_slow", cause[0], "the fail cause does not name band 8 at the fast end as too slow");
  endtask

  task automatic case_low_supply();
    logic [31:0] status;
    bit          failed;
    real         top = rnm_parameters::osc_frequency[7][0];
    real         supply = rnm_parameters::vdd_nominal
                          * (1.0 + (4.9e9 / top - 1.0) / rnm_parameters::osc_supply_sensitivity);
    cold_start(supply);
    $display("  vdd %0.3f V puts band 8's fast end at %0.3f GHz", vdd, tap_frequency(8, 0, vdd) * 1.0e-9);
    write_ratio(20);
    wait_fail(6.0, failed);
    apb_read(StatusAddress, status);
    low_supply_fail_bit = int'(status[1]);
    expect_true("fail_set", failed && status[1], "fail bit clear with no band reaching 5.0 GHz");
    expect_true("no_lock", !status[0], "lock set with no band reaching 5.0 GHz");
    expect_cause_slow();
  endtask

  task automatic case_band8_top(real top_hz, real limit_us);
    bit failed;
    cold_start(0.0, top_hz / rnm_parameters::osc_frequency[7][0]);
    $display("  band 8 tops out at %0.3f GHz", tap_frequency(8, 0, vdd) * 1.0e-9);
    write_ratio(20);
    wait_fail(limit_us, failed);
    expect_true("fail_set", failed, $sformatf("fail not set within %0.1f us", limit_us));
    expect_true("no_lock", lock_falls == 0 && !lock, "lock set on a loop that cannot reach 5.0 GHz");
    if (failed) $display("  fail %0.3f us after the write", ($realtime - write_time) / Microsecond);
    expect_cause_slow();
  endtask

  // clk_div held low from the start, then after lock, where only the timeout or a zero count can set fail.
  task automatic case_divider_stuck();
    bit failed;
    cold_start();
    divider_stuck = 1'b1;
    write_ratio(20);
    wait_fail(6.0, failed);
    expect_true("fail_set", failed, "fail not set with clk_div held low from the start");
    if (failed) $display("  fail %0.3f us after the write", ($realtime - write_time) / Microsecond);
    divider_stuck = 1'b0;
    write_ratio(20);
    expect_true("fail_cleared", !fail, "fail still set after the next ratio write");
    expect_lock("lock_after_release", 10.0);
    divider_stuck = 1'b1;
    write_time = $realtime;
    wait_fail(6.0, failed);
    expect_true("fail_set_after_lock", failed, "fail not set with clk_div held low after lock");
    if (failed) $display("  fail %0.3f us after clk_div stopped in lock", ($realtime - write_time) / Microsecond);
  endtask

  task automatic case_ss_hot(int value);
    string error = rnm_parameters::load(ss_hot_file);
    if (error != "") begin
      check_failed("table", error);
      load_table(parameter_file);
      return;
    end
    cold_start();
    write_ratio(value);
    expect_lock("lock", 10.0);
    expect_band_holds_target("band_holds_target");
    expect_loop_gain("loop_gain_trimmed");
    expect_nearest_tap("nearest_tap");
    load_table(parameter_file);
  endtask

  // The ratio is the one whose band of most margin at 0.735 V keeps the least margin at 0.665 V, so the
  // drift ends the lock if any ratio's does.
  task automatic case_supply_drift();
    int  value = 20;
    real least = 1.0e9;
    real start = 0.735;
    real finish = 0.665;
    frequency_scale = 1.0;
    for (int candidate = 20; candidate >= 10; candidate--) begin
      int band;
      vdd = start;
      band = best_band(candidate * TargetStep);
      vdd = finish;
      if (band_margin(band, candidate * TargetStep) < least) begin
        least = band_margin(band, candidate * TargetStep);
        value = candidate;
      end
    end
    ramp_supply(value, start, finish);
  endtask

  // The supply falls until the band in use tops out 5% under the target, so the lock must end and the
  // search must find another band, or set fail when none reaches the target.
  task automatic case_supply_drop();
    int  band;
    real top;
    real finish;
    cold_start();
    write_ratio(20);
    expect_lock("lock_before", 10.0);
    band = $countones(band_en);
    top = tap_frequency(band, 0, rnm_parameters::vdd_nominal);
    finish = rnm_parameters::vdd_nominal * (1.0 + (0.95 * 20 * TargetStep / top - 1.0)
             / rnm_parameters::osc_supply_sensitivity);
    ramp_supply(20, rnm_parameters::vdd_nominal, finish, 1'b0);
  endtask

  // Lock at the start supply, a linear ramp over 2 us, then relock or fail. A band that no longer reaches
  // the target must have started a search.
  task automatic ramp_supply(int value, real start, real finish, bit cold = 1'b1);
    int  searches;
    int  band;
    bit  reachable;
    if (cold) begin
      cold_start(start);
      write_ratio(value);
      expect_lock("lock_before", 10.0);
    end
    band = $countones(band_en);
    searches = presets;
    for (int k = 1; k <= 200; k++) begin
      vdd = start + (finish - start) * k / 200.0;
      #(10000.0);
    end
    #(2.0 * Microsecond);
    reachable = tap_frequency(8, 0, vdd) > value * TargetStep;
    $display("  ratio %0d, %0.3f V to %0.3f V: band %0d %0s, search %0s", value, start, finish, band,
             band_margin(band, value * TargetStep) > 0.0 ? "still holds the target" : "no longer holds the target",
             presets > searches ? "restarted" : "not started");
    expect_true("search_restarted", presets > searches || band_margin(band, value * TargetStep) > 0.0,
                "the band in use no longer holds the target and no search started");
    if (!reachable) begin
      bit failed;
      wait_fail(12.0, failed);
      expect_true("fail_set", failed, "no band reaches the target and fail is clear");
      return;
    end
    expect_lock("relock", 12.0);
    if (presets > searches) expect_band_holds_target("band_holds_target");
    else expect_true("band_holds_target", band_margin($countones(band_en), value * TargetStep) > 0.0,
                     "the band in use no longer holds the target");
  endtask

  task automatic case_reference_gap(real gap);
    cold_start();
    write_ratio(20);
    expect_lock("lock_before", 10.0);
    @(negedge clk_ref);
    reference_stopped = 1'b1;
    #(gap + 1.0);
    reference_stopped = 1'b0;
    #(ReferencePeriod * 4.0);
    expect_lock("relock", 12.0);
    expect_true("fail_clear", !fail, "fail set after the reference returned");
    expect_band_holds_target("band_holds_target");
  endtask

  task automatic case_write_during_search();
    realtime deadline;
    cold_start();
    write_ratio(20);
    deadline = $realtime + Microsecond;
    while (!preset_en && $realtime < deadline) #(1000.0);
    #(100000.0);
    expect_true("search_running", preset_en && !lock, "no search running at the second write");
    write_ratio(12);
    expect_lock("lock", 10.0);
    expect_band_holds_target("band_holds_target");
  endtask

  // The logic sees the divider edge from 100 ps before to 100 ps after the reference edge, in 2 ps steps,
  // while the loop stays at its own lock point. The edge also jumps by 20 ps every 16 reference cycles, as
  // supply noise would move it, so a window boundary near the edge reads 15 and 17 in turn.
  task automatic case_divider_edge_sweep();
    int  falls;
    int  searches;
    real base;
    cold_start();
    base = ReferencePeriod - lock_phase(rnm_parameters::NominalCode) * 1.0e12 - 100.0;
    divider_skew = base;
    write_ratio(20);
    expect_lock("lock", 10.0);
    base = ReferencePeriod - lock_phase(int'(icp_code)) * 1.0e12 - 100.0;
    divider_skew = base;
    repeat (16) @(posedge clk_ref);
    falls = lock_falls;
    searches = presets;
    for (int step = 0; step <= 100; step++) begin
      divider_skew = base + 2.0 * step;
      repeat (16) @(posedge clk_ref);
      divider_skew = base + 2.0 * step + 20.0;
      repeat (16) @(posedge clk_ref);
    end
    expect_true("lock_holds", lock_falls == falls && lock && !fail && presets == searches,
                "lock lost while the divider edge crossed the reference edge");
  endtask

  // One rising edge of the divider is hidden from the logic, as a glitch would swallow it, so one window
  // counts 15. The loop itself does not see it.
  task automatic hide_divider_edge();
    @(negedge divider_out);
    divider_stuck = 1'b1;
    @(negedge divider_out);
    divider_stuck = 1'b0;
  endtask

  // Two isolated one-edge slips, far enough apart for the first to be forgotten, keep lock. Two slips
  // close together, with good windows between them, must end it and start a search.
  task automatic case_slips(real apart_us, bit keep);
    int falls;
    int searches;
    cold_start();
    write_ratio(20);
    expect_lock("lock_before", 10.0);
    falls = lock_falls;
    searches = presets;
    hide_divider_edge();
    #(apart_us * Microsecond);
    hide_divider_edge();
    repeat (40) @(posedge clk_ref);
    $display("  two slips %0.1f us apart: lock %0s, search %0s", apart_us, lock_falls == falls ? "held" : "lost",
             presets > searches ? "started" : "not started");
    if (keep) begin
      expect_true("lock_holds", lock_falls == falls && lock && presets == searches,
                  "lock lost on two slips far apart");
    end else begin
      expect_true("lock_lost", lock_falls > falls && presets > searches,
                  "lock held on two slips close together");
      expect_lock("relock", 12.0);
    end
    expect_true("fail_clear", !fail, "fail set");
  endtask

  // Lock at 0.735 V, then the supply falls to 0.665 V over 2 us, which leaves the counts of the band in use
  // stale. The new target still lies inside them, so the logic counts the band in use again first. When the
  // band no longer reaches the target, the step must give way to a search, and fail must stay clear. Lock is
  // judged 8 us after the write, past the acquisition's bound and the search.
  task automatic case_stale_counts(int from, int to);
    int  band;
    int  searches;
    int  fails;
    cold_start(0.735);
    write_ratio(from);
    expect_lock("lock_before", 10.0);
    band = $countones(band_en);
    for (int k = 1; k <= 200; k++) begin
      vdd = 0.735 + (0.665 - 0.735) * k / 200.0;
      #(10000.0);
    end
    #(Microsecond);
    searches = search_starts;
    fails = fail_rises;
    watch_preset = 1'b1;
    write_ratio(to);
    #(Microsecond);
    expect_true("stepped_in_band", first_preset_band == band,
                "the write searched at once, so the band in use was not counted again");
    #(7.0 * Microsecond);
    expect_lock("lock", 4.0);
    $display("  %0s table, ratio %0d to %0d at 0.665 V: band %0d to %0d, %0s, fail %0s", rnm_parameters::corner,
             from, to, band, $countones(band_en),
             search_starts > searches ? "searched after the count in band" : "no search",
             fail_rises > fails ? "set" : "clear");
    expect_true("fail_clear", fail_rises == fails && !fail, "fail set on a part that locks");
    expect_band_holds_target("band_holds_target");
  endtask

  // SUPPLY MOVE
  // vdd moves in steps of 0.1 us at rate mV/us.
  task automatic move_supply(real start, real finish, real rate);
    int steps = int'(1.0e3 * (start > finish ? start - finish : finish - start) / rate / 0.1);
    for (int k = 1; k <= steps; k++) begin
      vdd = start + (finish - start) * k / steps;
      #(0.1 * Microsecond);
    end
  endtask

  // Lock at from at one supply, move to the other at 1 mV/us with lock held, then write to and wait 8 us,
  // past any fallback. Returns the band before the write, the counts of lock rises, fail rises and searches
  // before it, and the relock time after it.
  task automatic write_after_move(int from, int to, real start, real finish, output int band, output int rises,
                                  output int fails, output int searches, output real relock);
    cold_start(start);
    write_ratio(from);
    expect_lock("lock_before", 10.0);
    band = $countones(band_en);
    move_supply(start, finish, 1.0);
    expect_true("lock_through_drift", lock && $countones(band_en) == band, "lock lost during the drift");

    rises = lock_rises;
    fails = fail_rises;
    searches = search_starts;
    write_ratio(to);
    #(8.0 * Microsecond);
    relock = (lock_time - write_time) / Microsecond;
  endtask

  // Lock at 0.735 V, then the supply falls to 0.665 V at 1 mV/us and a write follows whose target still
  // lies inside the counts taken at 0.735 V. The relock must be the only rise of lock after the write and
  // come within 2 us of it, with fail clear. Lock is read 8 us after the write, past any fallback.
  task automatic case_drifted_step(int from, int to);
    int  band;
    int  rises;
    int  fails;
    int  searches;
    real relock;
    write_after_move(from, to, 0.735, 0.665, band, rises, fails, searches, relock);
    $display("  %0s table, %0d to %0d at 0.665 V: band %0d to %0d, %0s, relock %0.3f us, lock rises %0d, fail %0s",
             rnm_parameters::corner, from, to, band, $countones(band_en),
             search_starts > searches ? "searched" : "in band", relock, lock_rises - rises,
             fail_rises > fails ? "set" : "clear");
    expect_true("single_lock", lock && lock_rises - rises == 1,
                $sformatf("lock rose %0d times after the write", lock_rises - rises));
    expect_true("relock_time", lock && relock <= 2.0, $sformatf("relock %0.3f us after the write", relock));
    expect_true("fail_clear", fail_rises == fails && !fail, "fail set on a part that locks");
    expect_lock("lock", 1.0);
    if (search_starts > searches) expect_band_holds_target("band_holds_target");
    else expect_true("band_holds_target", band_margin($countones(band_en), to * TargetStep) > 0.0,
                     "the band in use no longer holds the target");
  endtask

  // Lock at one end of the supply, a drift to the other at 1 mV/us, then a write whose target lies inside
  // the band in use. The loop must close with its plain gain, Icp x |Kvco| / N against nominal, inside the
  // loop's tolerance, since the counts that the trim and the tap choice read were taken at the other end.
  // The relock must be the only rise of lock after the write and come within 2 us, with fail clear.
  task automatic case_drifted_gain(int from, int to, real start, real finish);
    int    band;
    int    rises;
    int    fails;
    int    searches;
    real   relock;
    real   gain;
    string relock_text;
    write_after_move(from, to, start, finish, band, rises, fails, searches, relock);
    relock_text = lock_rises > rises ? $sformatf("relock %0.3f us", relock) : "no relock";
    expect_true("single_lock", lock && lock_rises - rises == 1,
                $sformatf("lock rose %0d times after the write", lock_rises - rises));
    expect_true("relock_time", lock && lock_rises > rises && relock <= 2.0,
                $sformatf("%0s after the write", relock_text));
    expect_true("fail_clear", fail_rises == fails && !fail, "fail set on a part that locks");
    $display("  %0s table, %0d to %0d after %0.3f to %0.3f V: band %0d to %0d, %0s, lock rises %0d",
             rnm_parameters::corner, from, to, start, finish, band, $countones(band_en),
             search_starts > searches ? "searched" : "in band", lock_rises - rises);
    expect_lock("lock", 1.0);

    gain = loop_gain_ratio($countones(band_en), int'(icp_code), to, vctrl);
    $display("  band %0d, icp_code %0d, vctrl %0.4f V, plain loop gain x%0.2f of nominal", $countones(band_en),
             icp_code, vctrl, gain);
    case_figures = $sformatf("gain x%0.2f, %0s, fail %0s", gain, relock_text,
                             fail_rises > fails || fail ? "set" : "clear");
    expect_true("plain_loop_gain", gain > 0.67 && gain < 1.6, $sformatf("loop gain x%0.2f of nominal", gain));
    if (search_starts > searches) expect_band_holds_target("band_holds_target");
    else expect_true("band_holds_target", band_margin($countones(band_en), to * TargetStep) > 0.0,
                     "the band in use no longer holds the target");
  endtask

  // A step up, during which clk_en must stay low until lock, then the step back down.
  task automatic case_in_band_step();
    int band;
    int searches;
    int next;
    cold_start();
    write_ratio(15);
    expect_lock("lock_before", 10.0);
    band = $countones(band_en);
    next = band_margin(band, 16 * TargetStep) > 0.05 ? 16 : 14;
    expect_true("step_inside_band", band_margin(band, next * TargetStep) > 0.05,
                "neither neighbouring ratio lies inside the band in use");
    searches = search_starts;
    write_ratio(next);
    expect_lock("relock", 6.0);
    $display("  ratio 15 to %0d in band %0d: lock %0.3f us after the write", next, band,
             (lock_time - write_time) / Microsecond);
    write_ratio(15);
    expect_lock("relock_back", 6.0);
    $display("  ratio %0d to 15: lock %0.3f us after the write", next, (lock_time - write_time) / Microsecond);
    expect_true("no_search", search_starts == searches && $countones(band_en) == band, "a step searched");
  endtask

  // A ratio outside 10 to 20 sets fail, and the next good write locks.
  task automatic case_out_of_range_ratio();
    logic [31:0] cause;
    bit          failed;
    cold_start();
    write_ratio(9);
    wait_fail(2.0, failed);
    apb_read(FailCauseAddress, cause);
    expect_true("fail_set", failed && cause[3], "ratio 9 did not set fail with the range cause");
    write_ratio(20);
    expect_lock("lock_after", 10.0);
  endtask

  // Clearing enable stops the ring and the output, and setting it again locks.
  task automatic case_power_down();
    int edges;
    cold_start();
    write_ratio(20);
    expect_lock("lock_before", 10.0);
    apb_write(CtrlAddress, 32'(20) << 8);
    repeat (4) @(posedge clk_ref);
    edges = ring_edges;
    #(Microsecond);
    expect_true("powered_down", pd && band_en == 8'd0 && !clk_en && !pump_en && !lock && ring_edges == edges,
                "the generator kept running with enable clear");
    write_ratio(20);
    expect_lock("lock_after", 10.0);
  endtask

  task automatic run_case(string name);
    failed_checks.delete();
    case_figures = "";
    $display("case %s", name);
    if (name.substr(0, 5) == "ratio_" && name.substr(6, name.len() - 1).atoi() inside {[10:20]}) begin
      case_ratio(name.substr(6, name.len() - 1).atoi());
    end else case (name)
      "low_supply": case_low_supply();
      "band8_top_4g97": case_band8_top(4.97e9, 6.0);
      "band8_fast_end_4g7": case_band8_top(4.7e9, 1.0);
      "divider_stuck_low": case_divider_stuck();
      "ss_hot_ratio_11": case_ss_hot(11);
      "ss_hot_ratio_20": case_ss_hot(20);
      "supply_drift": case_supply_drift();
      "supply_drop_out_of_band": case_supply_drop();
      "reference_gap_one_cycle": case_reference_gap(ReferencePeriod);
      "reference_gap_10us": case_reference_gap(10.0 * Microsecond);
      "write_during_search": case_write_during_search();
      "divider_edge_sweep": case_divider_edge_sweep();
      "slips_far_apart": case_slips(20.0, 1'b1);
      "slips_close_together": case_slips(2.0, 1'b0);
      "in_band_step": case_in_band_step();
      "stale_counts_15_to_20": case_stale_counts(15, 20);
      "stale_counts_12_to_16": case_stale_counts(12, 16);
      "drifted_step_15_to_20": case_drifted_step(15, 20);
      "drifted_step_12_to_16": case_drifted_step(12, 16);
      "drifted_step_10_to_12": case_drifted_step(10, 12);
      "drifted_gain_13_to_14_supply_up": case_drifted_gain(13, 14, 0.665, 0.735);
      "drifted_gain_13_to_14_supply_down": case_drifted_gain(13, 14, 0.735, 0.665);
      "drifted_gain_15_to_16_supply_up": case_drifted_gain(15, 16, 0.665, 0.735);
      "drifted_gain_15_to_16_supply_down": case_drifted_gain(15, 16, 0.735, 0.665);
      "drifted_gain_18_to_19_supply_up": case_drifted_gain(18, 19, 0.665, 0.735);
      "drifted_gain_18_to_19_supply_down": case_drifted_gain(18, 19, 0.735, 0.665);
      "out_of_range_ratio": case_out_of_range_ratio();
      "power_down": case_power_down();
      default: $fatal(1, "error unknown case %s", name);
    endcase
    if (case_figures != "") case_figures = {" (", case_figures, ")"};
    if (failed_checks.size() == 0) begin
      $display("case %s: pass%s", name, case_figures);
    end else begin
      missed_cases.push_back({name, case_figures});
      $display("case %s: miss%s", name, case_figures);
    end
  endtask

  string all_cases[$] = '{"ratio_10", "ratio_11", "ratio_12", "ratio_13", "ratio_14", "ratio_15", "ratio_16",
                           "ratio_17", "ratio_18", "ratio_19", "ratio_20", "low_supply", "band8_top_4g97",
                           "band8_fast_end_4g7", "divider_stuck_low", "ss_hot_ratio_11", "ss_hot_ratio_20",
                           "supply_drift", "supply_drop_out_of_band", "reference_gap_one_cycle",
                           "reference_gap_10us", "write_during_search", "divider_edge_sweep", "slips_far_apart",
                           "slips_close_together", "in_band_step", "stale_counts_15_to_20",
                           "stale_counts_12_to_16", "drifted_step_15_to_20", "drifted_step_12_to_16",
                           "drifted_step_10_to_12", "drifted_gain_13_to_14_supply_up",
                           "drifted_gain_13_to_14_supply_down", "drifted_gain_15_to_16_supply_up",
                           "drifted_gain_15_to_16_supply_down", "drifted_gain_18_to_19_supply_up",
                           "drifted_gain_18_to_19_supply_down", "out_of_range_ratio", "power_down"};

  // SWEEP FOR THE MODEL BENCH
  int sweep_errors;
  int sweep_ratios[$] = '{10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20};

  // Settled when every divider period of the last microsecond lay within 0.1%.
  task automatic wait_settled(real limit_us, output bit settled);
    realtime deadline = $realtime + limit_us * Microsecond;
    settled = 1'b0;
    while ($realtime < deadline && !settled) begin
      #(100000.0);
      settled = lock && $realtime - last_unsettled_time > Microsecond;
    end
  endtask

  task automatic sweep_ratio(int value);
    bit locked;
    bit settled;
    cold_start();
    write_ratio(value);
    wait_lock_or_fail(10.0, locked);
    if (!locked) begin
      sweep_errors++;
      $display("error sweep ratio=%0d fail=%0d: no lock within 10 us", value, fail);
      return;
    end
    wait_settled(10.0, settled);
    if (!settled) begin
      sweep_errors++;
      $display("error sweep ratio=%0d: the output did not settle within 0.1%%", value);
      return;
    end
    $display("sweep ratio=%0d band=%0d icp_code=%0d tap=%0d fail=%0d lock_us=%0.3f search_us=%0.3f vctrl=%0.4f",
             value, $countones(band_en), icp_code, released_tap, fail, (lock_time - write_time) / Microsecond,
             (release_time - write_time) / Microsecond, vctrl);
  endtask

  // From a cold-start lock at one ratio, a write of another. A step that the logic takes in band prints the
  // state it settles in, and one that searches prints only that it searched, since its state is that of a
  // cold start at the new ratio.
  task automatic sweep_step(int from, int to);
    bit locked;
    bit settled;
    int searches;
    cold_start();
    write_ratio(from);
    wait_lock_or_fail(10.0, locked);
    if (locked) wait_settled(10.0, settled);
    if (!locked || !settled) begin
      sweep_errors++;
      $display("error step from=%0d to=%0d: no settled lock at ratio %0d before the step", from, to, from);
      return;
    end
    searches = search_starts;
    write_ratio(to);
    repeat (8) @(posedge clk_ref);
    if (search_starts > searches) begin
      $display("step from=%0d to=%0d searched=1", from, to);
      return;
    end
    wait_lock_or_fail(10.0, locked);
    if (locked) wait_settled(10.0, settled);
    if (!locked || !settled) begin
      sweep_errors++;
      $display("error step from=%0d to=%0d fail=%0d: no settled lock within 10 us", from, to, fail);
      return;
    end
    if (search_starts > searches) begin
      $display("step from=%0d to=%0d searched=1", from, to);
      return;
    end
    $display("step from=%0d to=%0d band=%0d icp_code=%0d tap=%0d fail=%0d lock_us=%0.3f vctrl=%0.4f", from, to,
             $countones(band_en), icp_code, released_tap, fail, (lock_time - write_time) / Microsecond, vctrl);
  endtask

  // From a cold-start lock at one end of the supply, a move to the other end and a write of another ratio.
  // The line gives the state the write settles in, whether it stepped in band or searched, since a search
  // there ends in a state that no cold start at the table's supply reaches. The kept counts are as stale
  // after a fast move as after a slow one, so the move runs at 20 mV/us to save time. A band that stops
  // holding the ratio during the move drops lock and searches at any rate, and the write then waits for
  // that relock (held=0). A lock lost while the band still holds the ratio between its end taps would come
  // from the rate alone, so it is an error.
  localparam real DriftRate = 20.0;             // mV/us

  task automatic sweep_drifted_step(int from, int to, real start, real finish);
    bit locked;
    bit settled;
    bit held;
    int searches;
    int falls;
    int band;
    cold_start(start);
    write_ratio(from);
    wait_lock_or_fail(10.0, locked);
    if (locked) wait_settled(10.0, settled);
    if (!locked || !settled) begin
      sweep_errors++;
      $display("error drift from=%0d to=%0d vdd_from=%0.3f: no settled lock at ratio %0d before the move", from,
               to, start, from);
      return;
    end

    // MOVE
    falls = lock_falls;
    band = $countones(band_en);
    move_supply(start, finish, DriftRate);
    held = lock_falls == falls && lock;
    if (!held && band_margin(band, from * TargetStep) > 0.0) begin
      sweep_errors++;
      $display("error drift from=%0d to=%0d vdd_from=%0.3f vdd_to=%0.3f: lock lost with band %0d holding the ratio",
               from, to, start, finish, band);
      return;
    end
    if (!held) begin
      wait_lock_or_fail(10.0, locked);
      if (locked) wait_settled(10.0, settled);
      if (!locked || !settled) begin
        sweep_errors++;
        $display("error drift from=%0d to=%0d vdd_from=%0.3f vdd_to=%0.3f fail=%0d: no settled lock after the move",
                 from, to, start, finish, fail);
        return;
      end
    end

    // WRITE
    searches = search_starts;
    write_ratio(to);
    wait_lock_or_fail(10.0, locked);
    if (locked) wait_settled(10.0, settled);
    if (!locked || !settled) begin
      sweep_errors++;
      $display("error drift from=%0d to=%0d vdd_from=%0.3f vdd_to=%0.3f fail=%0d: no settled lock within 10 us",
               from, to, start, finish, fail);
      return;
    end
    $write("drift from=%0d to=%0d vdd_from=%0.3f vdd_to=%0.3f held=%0d searched=%0d ", from, to, start, finish,
           held, search_starts > searches);
    $display("band=%0d icp_code=%0d tap=%0d fail=%0d lock_us=%0.3f vctrl=%0.4f", $countones(band_en), icp_code,
             released_tap, fail, (lock_time - write_time) / Microsecond, vctrl);
  endtask

  task automatic sweep_relock(string direction, int from, int to);
    bit locked;
    bit settled;
    cold_start();
    write_ratio(from);
    wait_lock_or_fail(10.0, locked);
    if (locked) wait_settled(10.0, settled);
    if (!locked || !settled) begin
      sweep_errors++;
      $display("error relock direction=%0s: no settled lock at ratio %0d before the step", direction, from);
      return;
    end
    release_time = 0.0;
    write_ratio(to);
    wait_lock_or_fail(10.0, locked);
    if (!locked) begin
      sweep_errors++;
      $display("error relock direction=%0s fail=%0d: no lock within 10 us", direction, fail);
      return;
    end
    wait_settled(10.0, settled);
    if (!settled) begin
      sweep_errors++;
      $display("error relock direction=%0s: the output did not settle within 0.1%%", direction);
      return;
    end
    $display("relock direction=%0s lock_us=%0.3f search_us=%0.3f settle_us=%0.3f fail=%0d", direction,
             (lock_time - write_time) / Microsecond,
             release_time > write_time ? (release_time - write_time) / Microsecond : 0.0,
             (last_unsettled_time - write_time) / Microsecond, fail);
  endtask

  // STEP RESPONSES FOR THE AGREEMENT ROWS
  // Both steps reach the reference or the divider straight from the bench, as in the transistor decks, so
  // the logic keeps ratio 20 and its band, pump code and tap throughout. An in-band write of 19 would trim
  // the pump for 19, which the decks do not do.
  //
  // The divider model has no reset, so the count that the last run left sets the phase of its first edges
  // against the reference, and the count quantisation of the search can end a pump code or two apart. When
  // a pick is given, the case starts from divider counts 0 to 19 of a period of 20 in turn until the logic
  // lands on it. These cover every number of ring edges to the first divider edge that a run can leave.
  //
  // The loop settles for 500 reference cycles at each ratio. Its slowest mode decays by 1/e in about 10
  // cycles with the tt table and 30 with the ss_hot one, so the transients have fallen below a femtosecond
  // when the ten cycles before the step are read. They must agree within 0.1 ps.
  localparam real PhaseStep = 40.0;             // ps
  localparam int  StartCounts = 20;
  localparam int  SettleCycles = 500;
  localparam int  CyclesBefore = 10;
  localparam real SteadySpread = 0.1;           // ps

  task automatic step_failed(string message);
    $display("error %s", message);
    $fatal(1, "error the step response stopped");
  endtask

  task automatic step_response(string step, int cycles, int wanted_band, int wanted_code, int wanted_tap);
    bit         locked;
    bit         found;
    int         start;
    int         band;
    int         falls;
    int         searches;
    int         checks_failed;
    logic [5:0] code;
    logic [1:0] tap;
    string      picks;
    realtime    reference_edge;
    real        error;
    real        lowest;
    real        highest;

    // LOCK AT RATIO 20
    found = 1'b0;
    picks = "";
    start = 0;
    while (!found) begin
      if (start == StartCounts)
        step_failed($sformatf("no start locks at ratio 20 with band %0d, icp_code %0d and tap %0d (picks%s)",
                              wanted_band, wanted_code, wanted_tap, picks));
      cold_start();
      divider.period = 20;
      divider.count = start;
      write_ratio(20);
      wait_lock_or_fail(10.0, locked);
      if (!locked) step_failed($sformatf("no lock at ratio 20 within 10 us from divider count %0d (fail %0d)",
                                         start, fail));
      band = $countones(band_en);
      code = icp_code;
      tap = preset_sel;
      picks = {picks, $sformatf(" %0d/%0d/%0d", band, code, tap)};   // band/code/tap
      found = wanted_band < 0 || (band == wanted_band && int'(code) == wanted_code && int'(tap) == wanted_tap);
      if (!found) start++;
    end
    falls = lock_falls;
    searches = presets;
    checks_failed = failures;

    // RATIO 19
    if (step == "ratio") begin
      repeat (SettleCycles) @(posedge clk_ref);
      @(negedge clk_ref);
      forced_ratio = 5'd19;
      ratio_forced = 1'b1;
    end

    repeat (SettleCycles) @(posedge clk_ref);
    if (lock_falls != falls || presets != searches || !lock || fail)
      step_failed($sformatf("the logic left its lock at ratio %0d", divider_ratio));
    $display("step name=%s ratio=%0d band=%0d icp_code=%0d tap=%0d start_count=%0d settle_cycles=%0d", step,
             divider_ratio, band, code, tap, start, SettleCycles);

    // STEP
    // The phase error of cycle k is read at the falling edge after reference edge k, from the last edge of
    // the divider, so it must lie within half a period of that reference edge.
    lowest = 1.0e9;
    highest = -1.0e9;
    for (int k = -CyclesBefore; k < cycles; k++) begin
      @(posedge clk_ref);
      reference_edge = $realtime;
      if (k == -1 && step == "phase") reference_advance = PhaseStep;
      @(negedge clk_ref);
      error = last_divider_edge - reference_edge;
      if (error > ReferencePeriod / 2.0 || error < -ReferencePeriod / 2.0)
        step_failed($sformatf("cycle %0d: no divider edge within half a period of the reference edge", k));
      if (lock_falls != falls || presets != searches || !lock || fail || $countones(band_en) != band
          || icp_code != code || preset_sel != tap || hold_sel != tap)
        step_failed($sformatf("cycle %0d: the logic left its lock, band %0d, icp_code %0d or tap %0d", k, band,
                              code, tap));
      if (failures != checks_failed) step_failed($sformatf("cycle %0d: a bench assertion failed", k));
      if (k < 0) begin
        if (error < lowest) lowest = error;
        if (error > highest) highest = error;
      end
      if (k == -1 && highest - lowest > SteadySpread)
        step_failed($sformatf("the phase error spreads over %0.3f ps before the step", highest - lowest));
      if (k == -1 && step == "ratio") forced_ratio = 5'd20;
      $display("cycle=%0d phase_error=%0.6e", k, error * 1.0e-12);
    end
  endtask

  // MAIN
  initial begin
    string name;
    int    slash;
    int    step_cycles;
    int    wanted_band;
    int    wanted_code;
    int    wanted_tap;

    $c("Verilated::threadContextp()->quiet(true);");
    failures = 0;
    low_supply_fail_bit = 0;
    sweep_errors = 0;
    rst_n = 1'b0;
    reference_stopped = 1'b0;
    divider_stuck = 1'b0;
    divider_skew = 0.0;
    ratio_forced = 1'b0;
    forced_ratio = '0;
    discharge = 1'b0;
    vdd = 0.0;
    frequency_scale = 1.0;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "error no +params=FILE given");
    load_table(parameter_file);
    $display("parameters of corner %s from %s", rnm_parameters::corner, parameter_file);
    if (!$value$plusargs("params_ss_hot=%s", ss_hot_file)) begin
      slash = -1;
      for (int k = 0; k < parameter_file.len(); k++) if (parameter_file[k] == "/") slash = k;
      ss_hot_file = {slash < 0 ? "" : parameter_file.substr(0, slash), "params_ss_hot.txt"};
    end
    if (!$value$plusargs("case=%s", name)) $fatal(1, "error no +case=NAME given");
    trace = $test$plusargs("trace");

    if (name == "phase_step" || name == "ratio_step") begin
      if (!$value$plusargs("cycles=%d", step_cycles)) step_cycles = 60;
      if (step_cycles < 1 || step_cycles > 1000)
        step_failed($sformatf("+cycles=%0d lies outside 1 to 1000", step_cycles));
      if (!$value$plusargs("band=%d", wanted_band)) wanted_band = -1;
      if (!$value$plusargs("icp_code=%d", wanted_code)) wanted_code = -1;
      if (!$value$plusargs("tap=%d", wanted_tap)) wanted_tap = -1;
      step_response(name.substr(0, name.len() - 6), step_cycles, wanted_band, wanted_code, wanted_tap);
    end else if (name == "sweep") begin
      foreach (sweep_ratios[k]) sweep_ratio(sweep_ratios[k]);
      foreach (sweep_ratios[k])
        foreach (sweep_ratios[j]) if (j != k) sweep_step(sweep_ratios[k], sweep_ratios[j]);
      // The writes after a supply move take most of the sweep's time, and only the model bench reads them.
      if ($test$plusargs("moves"))
        foreach (sweep_ratios[k])
          foreach (sweep_ratios[j])
            if (j != k) begin
              sweep_drifted_step(sweep_ratios[k], sweep_ratios[j], 0.665, 0.735);
              sweep_drifted_step(sweep_ratios[k], sweep_ratios[j], 0.735, 0.665);
            end
      sweep_relock("up", 10, 20);
      sweep_relock("down", 20, 10);
      if (sweep_errors > 0) $fatal(1, "error %0d sweep lines could not be produced", sweep_errors);
    end else begin
      if (name == "all") foreach (all_cases[k]) run_case(all_cases[k]);
      else run_case(name);
      $display("assertion clk_en_low_across_changes: %0d changes checked", gated_changes);
      $display("assertion pump_en_low_during_counts: %0d count cycles checked", count_samples);
      $display("assertion clk_out_within_rate: %0d ring cycles checked", overspeed_checks);
      foreach (missed_cases[k]) $display("listed miss %s", missed_cases[k]);
      $display("failures = %0d", failures);
      $display("low_supply_fail_bit = %0d", low_supply_fail_bit);
    end

    // Ending through the context rather than $finish keeps the simulator's closing lines out, so the
    // figures stay the last lines of the run.
    $c("Verilated::threadContextp()->gotFinish(true);");
  end

endmodule
