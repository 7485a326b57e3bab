`timescale 1ps/1fs
// Loop filter

package mdll_filter_law;

  // Advance C1 (v1) and C2 (vctrl) by dt under a constant pump current
  // Both capacitors return to vdd, so the total charge C1 v1 + C2 vctrl falls at the
  // current drawn from C1, and their difference relaxes with tau = R C1 C2 / (C1 + C2).
  function automatic void advance(input real dt_s, input real current_a, input real c1_f,
                                  input real r_ohm, input real c2_f,
                                  inout real v1, inout real vctrl);
    real tau, charge, spread, spread_end;
    tau        = r_ohm * c1_f * c2_f / (c1_f + c2_f);
    charge     = c1_f * v1 + c2_f * vctrl - current_a * dt_s;
    spread_end = -current_a * tau / c1_f;
    spread     = spread_end + (v1 - vctrl - spread_end) * $exp(-dt_s / tau);
    vctrl      = (charge - c1_f * spread) / (c1_f + c2_f);
    v1         = vctrl + spread;
  endfunction

  function automatic real clamp(input real v, input real low, input real high);
    return v < low ? low : v > high ? high : v;
  endfunction

endpackage

module mdll_filter (
  input  logic ref_clk,
  input  real  current_a,
  input  logic hold_on,
  input  real  hold_v,
  output real  state_time_s,
  output real  state_v1,
  output real  state_vctrl,
  output real  state_current_a,
  output real  dip_now_v,
  output logic changed
);
  import mdll_params::*;

  initial begin
    state_time_s    = 0.0;
    state_v1        = 0.0;
    state_vctrl     = 0.0;
    state_current_a = 0.0;
    dip_now_v       = 0.0;
    changed         = 1'b0;
    wait (loaded);
    state_v1    = preset_vctrl_v > 0.0 ? preset_vctrl_v : vctrl_mid_v;
    state_vctrl = state_v1;
    changed     = ~changed;
  end

  // Move the state to the present time, then take the new inputs
  task automatic settle_inputs();
    real now_s, v1, vctrl;
    now_s = seconds();
    v1    = state_v1;
    vctrl = state_vctrl;
    mdll_filter_law::advance(now_s - state_time_s, state_current_a, c1_f, r_ohm, c2_f, v1, vctrl);

    // clamp both nodes
    v1    = mdll_filter_law::clamp(v1, clamp_fast_v, clamp_slow_v);
    vctrl = mdll_filter_law::clamp(vctrl, clamp_fast_v, clamp_slow_v);

    // hold the window level through the pump's ladder
    if (hold_on) begin
      v1    = hold_v;
      vctrl = hold_v;
    end

    state_time_s    = now_s;
    state_v1        = v1;
    state_vctrl     = vctrl;
    state_current_a = hold_on ? 0.0 : current_a;
    changed         = ~changed;
  endtask

  always @(current_a, hold_on, hold_v) if (loaded) settle_inputs();

  // Dip vctrl at both reference edges
  always @(ref_clk) if (loaded && dip_s > 0.0) begin
    dip_now_v = dip_depth_v;
    changed = ~changed;
    #(dip_s * 1e12);
    dip_now_v = 0.0;
    changed = ~changed;
  end

endmodule
