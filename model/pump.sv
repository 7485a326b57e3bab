`timescale 1ps/1fs
// Charge pump

module mdll_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [6:0] trim,
  input  logic [1:0] hold,
  output real        current_a,
  output logic       hold_on,
  output real        hold_v
);
  import mdll_params::*;

  real ratio, down_a, up_a;

  // Up/down ratio from the trim bits
  always @(trim, loaded) begin
    ratio = trim_ratio_base;
    for (int j = 0; j < 7; j++) if (trim[j]) ratio += trim_ratio_bit[j];
  end

  // Current drawn from C1; up pulls vctrl down, which speeds the ring
  always @(up, dn, ratio, loaded) begin
    down_a    = icp_dn_a * gain_scale;
    up_a      = ratio * down_a;
    current_a = (up ? up_a : 0.0) - (dn ? down_a : 0.0);
  end

  // Hold levels of the ladder
  always @(hold, loaded) begin
    hold_on = hold != 2'b00;
    case (hold)
      2'b10:   hold_v = hold_slow_v;
      2'b11:   hold_v = hold_fast_v;
      default: hold_v = vctrl_mid_v;
    endcase
  end

endmodule
