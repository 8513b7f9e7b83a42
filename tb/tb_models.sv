// Open-loop checks of the real-number models against their parameter table.
`timescale 1ps/1fs
module tb_models;

  logic [7:0] band_en;
  logic [4:0] ratio;
  logic [5:0] icp_code;
  logic       clk_ref;
  logic       clk_div_drive;
  logic       pump_en;
  logic       preset_en;
  logic [1:0] preset_sel;
  logic [1:0] hold_sel;
  logic       discharge;
  logic       ring;
  logic       clk_div;
  logic       up;
  logic       dn;
  logic       correction_strobe;
  logic       sample;
  real        vdd;
  real        vctrl_drive;
  real        frequency;
  real        current;
  real        current_drive;
  real        correction;
  real        phase_error;
  real        vctrl;
  real        hold_voltage;
  int         failures;

  // MODELS
  rnm_oscillator oscillator (.band_en, .vctrl(vctrl_drive), .vdd, .frequency_scale(1.0), .ring, .frequency);
  rnm_divider divider (.ring, .ratio, .clk_div);
  rnm_detector_pump detector (.clk_ref, .clk_div(clk_div_drive), .icp_code, .pump_en, .pd(1'b0), .vdd, .up, .dn,
                              .current, .correction, .correction_strobe, .phase_error);
  rnm_filter filter (.current(current_drive), .correction, .correction_strobe, .preset_en, .preset_sel, .hold_sel,
                     .vdd, .sample, .discharge, .vctrl, .hold_voltage);

  task automatic expect_near(string name, real value, real target, real tolerance);
    real error = value - target;
    if (error < 0.0) error = -error;
    if (error > tolerance) begin
      failures++;
      $display("model check %s: %g against %g (tolerance %g) FAIL", name, value, target, tolerance);
    end else begin
      $display("model check %s: %g against %g pass", name, value, target);
    end
  endtask

  function automatic logic [7:0] thermometer(int band);
    return 8'((1 << band) - 1);
  endfunction

  task automatic count_ring(realtime span, output real measured);
    int edges = 0;
    realtime first = 0.0;
    realtime last = 0.0;
    realtime stop = $realtime + span;
    @(posedge ring);
    first = $realtime;
    while ($realtime < stop) begin
      @(posedge ring);
      last = $realtime;
      edges++;
    end
    measured = edges / ((last - first) * 1.0e-12);
  endtask

  task automatic refresh();
    sample = ~sample;
    #1;
  endtask

  // PUMP CHARGE
  real delivered;
  realtime charge_time;
  always @(current or correction_strobe) begin
    delivered += current_drive * ($realtime - charge_time) * 1.0e-12;
    charge_time = $realtime;
    current_drive = current;
  end
  always @(correction_strobe) delivered += correction;

  task automatic one_cycle(real phase_ps, output real charge);
    delivered = 0.0;
    charge_time = $realtime;
    if (phase_ps >= 0.0) begin
      clk_ref = 1'b1;
      #(phase_ps) clk_div_drive = 1'b1;
    end else begin
      clk_div_drive = 1'b1;
      #(-phase_ps) clk_ref = 1'b1;
    end
    #1000;
    clk_ref = 1'b0;
    clk_div_drive = 1'b0;
    #1000;
    charge = delivered;
  endtask

  initial begin
    string file;
    string error;
    real measured;
    real target;
    real charge;
    real v0;
    real v1;
    real tau;
    real total_c;

    failures = 0;
    band_en = '0;
    ratio = 5'd20;
    icp_code = 6'd32;
    clk_ref = 1'b0;
    clk_div_drive = 1'b0;
    pump_en = 1'b1;
    preset_en = 1'b0;
    preset_sel = 2'd0;
    hold_sel = 2'd0;
    discharge = 1'b0;
    sample = 1'b0;
    current_drive = 0.0;
    vctrl_drive = 0.0;
    delivered = 0.0;
    charge_time = 0.0;

    // PARAMETER FILES
    foreach (bad_files[k]) begin
      error = rnm_parameters::load(bad_files[k]);
      if (error == "") begin
        failures++;
        $display("model check load %s: accepted FAIL", bad_files[k]);
      end else begin
        $display("model check load %s: refused (%s) pass", bad_files[k], error);
      end
    end
    if (!$value$plusargs("params=%s", file)) $fatal(1, "error no +params=FILE given");
    error = rnm_parameters::load(file);
    if (error != "") $fatal(1, "error %s", error);
    vdd = rnm_parameters::vdd_nominal;

    // OSCILLATOR
    band_en = thermometer(7);
    vctrl_drive = rnm_parameters::osc_vctrl[3];
    count_ring(100000.0, measured);
    expect_near("band 7 at a table point, Hz", measured, rnm_parameters::osc_frequency[6][3], 1.0e-3 * measured);

    band_en = thermometer(3);
    vctrl_drive = 0.5 * (rnm_parameters::osc_vctrl[5] + rnm_parameters::osc_vctrl[6]);
    target = 0.5 * (rnm_parameters::osc_frequency[2][5] + rnm_parameters::osc_frequency[2][6]);
    count_ring(100000.0, measured);
    expect_near("band 3 between table points, Hz", measured, target, 1.0e-3 * target);

    band_en = 8'b0101_0101;
    vctrl_drive = rnm_parameters::osc_vctrl[0];
    vdd = 0.95 * rnm_parameters::vdd_nominal;
    target = rnm_parameters::osc_frequency[3][0] * (1.0 - 0.05 * rnm_parameters::osc_supply_sensitivity);
    count_ring(100000.0, measured);
    expect_near("band 4 pattern at 95% supply, Hz", measured, target, 1.0e-3 * target);
    vdd = rnm_parameters::vdd_nominal;

    // DIVIDER
    band_en = thermometer(8);
    ratio = 5'd13;
    repeat (3) @(posedge clk_div);
    v0 = $realtime;
    @(posedge clk_div);
    expect_near("divider period at 13, ring periods", ($realtime - v0) * 1.0e-12 * oscillator.frequency, 13.0, 0.01);
    ratio = 5'd3;
    repeat (3) @(posedge clk_div);
    v0 = $realtime;
    @(posedge clk_div);
    expect_near("divider held at 8 below its range", ($realtime - v0) * 1.0e-12 * oscillator.frequency, 8.0, 0.01);
    band_en = '0;

    // DETECTOR AND PUMP
    one_cycle(100.0, charge);
    expect_near("charge, reference leading by 100 ps, C", charge, rnm_parameters::detector_charge(32, 100.0e-12),
                1.0e-18);
    if (!(charge < 0.0)) begin
      failures++;
      $display("model check reference leading lowers vctrl FAIL");
    end
    one_cycle(-100.0, charge);
    expect_near("charge, divider leading by 100 ps, C", charge, rnm_parameters::detector_charge(32, -100.0e-12),
                1.0e-18);
    if (!(charge > 0.0)) begin
      failures++;
      $display("model check divider leading raises vctrl FAIL");
    end
    icp_code = 6'd16;
    one_cycle(1000.0, charge);
    // Code 16 lies halfway between the tables at codes 0 and 32, whose shifts to the shared crossing cancel
    // in the mean, and past the grid each table runs on at its own Icp.
    expect_near("charge off the table at code 16, C", charge,
                rnm_parameters::icp[16]
                * (0.5 * (rnm_parameters::pfd_charge[0][rnm_parameters::pfd_points - 1] / rnm_parameters::icp[0]
                          + rnm_parameters::pfd_charge[1][rnm_parameters::pfd_points - 1] / rnm_parameters::icp[32])
                   - (1.0e-9 - rnm_parameters::pfd_phase[rnm_parameters::pfd_points - 1])),
                1.0e-18);
    pump_en = 1'b0;
    one_cycle(300.0, charge);
    expect_near("charge with the pump disabled, C", charge, 0.0, 1.0e-21);
    pump_en = 1'b1;
    icp_code = 6'd32;

    // FILTER
    preset_sel = 2'd1;
    hold_sel = 2'd2;
    preset_en = 1'b1;
    #20000;
    refresh();
    expect_near("vctrl preset to the slow-end tap, V", vctrl, rnm_parameters::tap_voltage[1], 1.0e-4);
    expect_near("C1 held at the closing tap, V", hold_voltage, rnm_parameters::tap_voltage[2], 1.0e-4);
    hold_sel = 2'd1;
    #20000;
    preset_en = 1'b0;
    refresh();
    v0 = vctrl;
    v1 = hold_voltage;
    force current_drive = 10.0e-6;
    #1000;
    refresh();
    total_c = rnm_parameters::filter_c1 + rnm_parameters::filter_c2;
    tau = rnm_parameters::filter_r * rnm_parameters::filter_c1 * rnm_parameters::filter_c2 / total_c;
    target = v0 + 10.0e-6 * 1.0e-9 / total_c
           + 10.0e-6 * rnm_parameters::filter_r * (rnm_parameters::filter_c1 / total_c) ** 2
           * (1.0 - $exp(-1.0e-9 / tau));
    expect_near("vctrl after 10 uA for 1 ns, V", vctrl, target, 1.0e-6);
    force current_drive = 0.0;
    #100000;
    refresh();
    expect_near("vctrl after the charge has shared, V", vctrl,
                (rnm_parameters::filter_c1 * v1 + rnm_parameters::filter_c2 * v0 + 10.0e-15) / total_c, 1.0e-6);
    release current_drive;

    // SUPPLY STEP
    v0 = vctrl;
    v1 = hold_voltage;
    vdd = rnm_parameters::vdd_nominal - 0.035;
    #1000;
    refresh();
    expect_near("vctrl after a 35 mV supply drop, V", vctrl, v0 - 0.035, 1.0e-6);
    expect_near("C1 after a 35 mV supply drop, V", hold_voltage, v1 - 0.035, 1.0e-6);
    vdd = rnm_parameters::vdd_nominal;

    $display("model_failures = %0d", failures);
    $finish;
  end

  string bad_files[5] = '{"tests/cases/no_such_parameter_file.txt", "tests/cases/rnm_empty.txt",
                          "tests/cases/rnm_garbled_number.txt", "tests/cases/rnm_missing_key.txt",
                          "tests/cases/rnm_short_band.txt"};

endmodule
