// Loop filter (R in series with C1, C2 across, both to the ring's supply) solved exactly between events.
`timescale 1ps/1fs
module rnm_filter (
  input  real        current,            // pump current into vctrl, A
  input  real        correction,
  input  logic       correction_strobe,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  logic [1:0] hold_sel,
  input  real        vdd,
  input  logic       sample,             // vctrl is refreshed on each edge
  input  logic       discharge,          // bench start: vctrl and C1's top to 0 V
  output real        vctrl,
  output real        hold_voltage        // C1's top
);

  localparam real PresetTime = 2.0e-9;   // tap string and switch into either capacitor, s

  real     v1;
  real     v2;
  real     applied_current;
  real     last_vdd;
  realtime last_time;
  logic    last_strobe;
  logic    preset_mode;
  logic [1:0] preset_code;
  logic [1:0] hold_code;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    vctrl = 0.0;
    hold_voltage = 0.0;
    applied_current = 0.0;
    last_vdd = 0.0;
    last_time = 0.0;
    last_strobe = 1'b0;
    preset_mode = 1'b0;
    preset_code = 2'd0;
    hold_code = 2'd0;
  end

  // Codes 2 and 3 both select the closing tap. The string runs from vdd, so the taps follow it.
  function automatic real tap(logic [1:0] code, real supply);
    return rnm_parameters::tap_voltage[code > 2'd1 ? 2 : int'(code)] * supply / rnm_parameters::vdd_nominal;
  endfunction

  // EXACT STEP
  task automatic advance(real span);
    real tau;
    real settle;
    real total_c;
    real charge;
    real difference;
    real final_difference;
    if (span <= 0.0) return;
    total_c = rnm_parameters::filter_c1 + rnm_parameters::filter_c2;
    if (preset_mode) begin
      settle = $exp(-span / PresetTime);
      v2 = tap(preset_code, last_vdd) + (v2 - tap(preset_code, last_vdd)) * settle;
      v1 = tap(hold_code, last_vdd) + (v1 - tap(hold_code, last_vdd)) * settle;
    end else begin
      tau = rnm_parameters::filter_r * rnm_parameters::filter_c1 * rnm_parameters::filter_c2 / total_c;
      charge = rnm_parameters::filter_c1 * v1 + rnm_parameters::filter_c2 * v2 + applied_current * span;
      difference = v2 - v1;
      final_difference = applied_current * rnm_parameters::filter_r * rnm_parameters::filter_c1 / total_c;
      difference = final_difference + (difference - final_difference) * $exp(-span / tau);
      v1 = (charge - rnm_parameters::filter_c2 * difference) / total_c;
      v2 = v1 + difference;
    end
  endtask

  // EVENTS
  always @(current or correction_strobe or preset_en or preset_sel or hold_sel or vdd or sample or discharge) begin
    advance(($realtime - last_time) * 1.0e-12);
    last_time = $realtime;

    // C1 and C2 return to the ring's supply, so a supply step moves both nodes with it at once. The negative
    // tuning gain then takes back most of what the supply adds to the ring's speed, as on transistors.
    v1 += vdd - last_vdd;
    v2 += vdd - last_vdd;
    last_vdd = vdd;

    if (correction_strobe != last_strobe) begin
      last_strobe = correction_strobe;
      if (!preset_mode) v2 += correction / rnm_parameters::filter_c2;
    end
    if (discharge) begin
      v1 = 0.0;
      v2 = 0.0;
    end

    // The pump cannot drive vctrl past either rail.
    if (v2 < 0.0) v2 = 0.0;
    if (v2 > vdd) v2 = vdd;

    applied_current = current;
    preset_mode = preset_en;
    preset_code = preset_sel;
    hold_code = hold_sel;
    vctrl = v2;
    hold_voltage = v1;
  end

endmodule
