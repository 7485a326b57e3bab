`timescale 1ps/1fs
// Tri-state PFD

module mdll_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn,
  output real  error_s,
  output logic compared
);
  import mdll_params::*;

  real ref_time_s, fb_time_s;

  initial begin
    up       = 1'b0;
    dn       = 1'b0;
    error_s  = 0.0;
    compared = 1'b0;
  end

  always @(posedge ref_clk) if (!rst) begin
    ref_time_s = seconds();
    up         = 1'b1;
  end

  always @(posedge fb) if (!rst) begin
    fb_time_s = seconds();
    dn        = 1'b1;
  end

  // Reset both after the reset delay once both are set
  always @(up, dn) if (up && dn) begin
    error_s  = ref_time_s - fb_time_s;
    compared = ~compared;
    #(pfd_reset_s * 1e12);
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge rst) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
