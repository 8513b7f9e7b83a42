// Ring oscillator at the tabled frequency of its enabled band, with edges placed one half period apart.
`timescale 1ps/1fs
module rnm_oscillator (
  input  logic [7:0] band_en,
  input  real        vctrl,
  input  real        vdd,
  input  real        frequency_scale,    // synthetic tables scale every band
  output logic       ring,
  output real        frequency
);

  initial ring = 1'b0;

  // Each half period is taken from vctrl as the filter refreshed it on the previous ring edge. vctrl moves
  // by well under a millivolt in that time at lock, far below the table's own error.
  always begin
    frequency = frequency_scale * rnm_parameters::band_frequency($countones(band_en), vctrl)
              * rnm_parameters::supply_factor(vdd);
    if (frequency <= 0.0) begin
      frequency = 0.0;
      ring = 1'b0;
      @(band_en or vdd or frequency_scale);
    end else begin
      #(0.5e12 / frequency);
      ring = ~ring;
    end
  end

endmodule
