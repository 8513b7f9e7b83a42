// Tri-state phase detector and charge pump whose net charge per reference cycle follows the measured tables.
`timescale 1ps/1fs
module rnm_detector_pump (
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic [5:0] icp_code,
  input  logic       pump_en,
  input  logic       pd,
  input  real        vdd,
  output logic       up,
  output logic       dn,
  output real        current,            // into vctrl, A
  output real        correction,         // charge added at the end of the last cycle, C
  output logic       correction_strobe,  // toggles with each correction
  output real        phase_error         // t_div - t_ref of the last cycle, s
);

  realtime reference_time;
  realtime divider_time;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    current = 0.0;
    correction = 0.0;
    correction_strobe = 1'b0;
    phase_error = 0.0;
  end

  // CYCLE END
  // The pump passes Icp for the width of UP or DN. The table's departure from that ideal (dead zone,
  // offset current) is added as one charge when the lagging edge resets the detector.
  task automatic close_cycle();
    up = 1'b0;
    dn = 1'b0;
    phase_error = (divider_time - reference_time) * 1.0e-12;
    if (pump_en && !pd) begin
      correction = (rnm_parameters::detector_charge(int'(icp_code), phase_error)
                    + rnm_parameters::pump_current(int'(icp_code)) * phase_error)
                 * rnm_parameters::pump_supply_factor(vdd);
      correction_strobe = ~correction_strobe;
    end
  endtask

  // DETECTOR
  always @(posedge clk_ref) begin
    if (!up) begin
      up = 1'b1;
      reference_time = $realtime;
      if (dn) close_cycle();
    end
  end

  always @(posedge clk_div) begin
    if (!dn) begin
      dn = 1'b1;
      divider_time = $realtime;
      if (up) close_cycle();
    end
  end

  // PUMP
  always @(up or dn or pump_en or pd or icp_code or vdd) begin
    if (pump_en && !pd)
      current = rnm_parameters::pump_current(int'(icp_code)) * rnm_parameters::pump_supply_factor(vdd)
              * (real'(dn) - real'(up));
    else current = 0.0;
  end

endmodule
