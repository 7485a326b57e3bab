`timescale 1ps/1fs
// Sampling detector

module mdll_detector (
  input  logic inject,
  input  real  error_s,
  output logic early
);
  import mdll_params::*;

  real mux_error_s, noise_s;

  initial early = 1'b0;

  // Decide once a window from the static error at the mux
  // The ring edge leads when the reference crossing comes later than the ring's.
  always @(inject) begin
    mux_error_s = path_offset_s + error_s;
    noise_s     = detector_sigma_s * gaussian(detector_random);
    #(detector_delay_s * 1e12);
    early = mux_error_s > detector_offset_s + noise_s;
  end

endmodule
