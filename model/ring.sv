`timescale 1ps/1fs
// Ring oscillator

module mdll_ring (
  input  logic       bias_en,
  input  logic [2:0] band,
  input  real        state_time_s,
  input  real        state_v1,
  input  real        state_vctrl,
  input  real        state_current_a,
  input  real        dip_now_v,
  input  logic       changed,
  input  logic       select,
  input  logic       inject,
  input  real        inject_error_s,
  input  logic       align,
  input  real        align_offset_s,
  output logic       clk,
  output int         align_count,
  output logic       window,
  output real        own_edge_s,
  output real        period_s
);
  import mdll_params::*;

  // Filter state as last seen, and the phase at phase_time_s
  real        seen_time_s, seen_v1, seen_vctrl, seen_current_a, seen_dip_v;
  logic [2:0] seen_band;
  real        phase, phase_time_s;
  logic       restarted;

  // Band frequency, log-linear in vctrl between the window ends
  function automatic real band_frequency(input logic [2:0] b, input real vctrl);
    real log_fast, log_slow;
    log_fast = $ln(ring_fast_hz[b]);
    log_slow = $ln(ring_slow_hz[b]);
    return $exp(log_slow + (log_fast - log_slow) * (vctrl_slow_v - vctrl) / (vctrl_slow_v - vctrl_fast_v));
  endfunction

  // Ring frequency at time t, from the filter's exact trajectory and the supply
  function automatic real frequency(input real t_s);
    real v1, vctrl;
    v1    = seen_v1;
    vctrl = seen_vctrl;
    mdll_filter_law::advance(t_s - seen_time_s, seen_current_a, c1_f, r_ohm, c2_f, v1, vctrl);
    vctrl = mdll_filter_law::clamp(vctrl, clamp_fast_v, clamp_slow_v) - seen_dip_v;
    return band_frequency(seen_band, vctrl) * (1.0 + pushing_pct_per_pct * supply_deviation(t_s) / vdd_v);
  endfunction

  // Phase gained from t0 to t1 (Simpson)
  function automatic real phase_gain(input real t0_s, input real t1_s);
    if (t1_s <= t0_s) return 0.0;
    return (t1_s - t0_s) / 6.0 * (frequency(t0_s) + 4.0 * frequency((t0_s + t1_s) / 2.0) + frequency(t1_s));
  endfunction

  // Bring the phase up to the present
  task automatic account();
    real now_s;
    now_s = seconds();
    if (bias_en) phase += phase_gain(phase_time_s, now_s);
    phase_time_s = now_s;
  endtask

  task automatic take_state();
    seen_time_s    = state_time_s;
    seen_v1        = state_v1;
    seen_vctrl     = state_vctrl;
    seen_current_a = state_current_a;
    seen_dip_v     = dip_now_v;
    seen_band      = band;
  endtask

  // Wait until the phase reaches the target
  task automatic advance_to(input real target);
    real now_s, step_s;
    forever begin
      if (!bias_en) begin
        wait (bias_en);
        phase_time_s = seconds();
      end
      account();
      if (phase >= target - 1e-9) break;
      now_s  = seconds();
      step_s = (target - phase) / frequency(now_s);
      step_s = (target - phase) / frequency(now_s + step_s / 2.0);

      // wait at least the time resolution, or the loop would not advance
      #((step_s > 2e-15 ? step_s : 2e-15) * 1e12);
    end
  endtask

  task automatic rise();
    clk = 1'b1;
    clk <= #(0.5e12 / frequency(seconds())) 1'b0;
  endtask

  initial begin
    clk          = 1'b0;
    window       = 1'b0;
    own_edge_s   = 0.0;
    period_s     = 0.0;
    phase        = 0.0;
    phase_time_s = 0.0;
    restarted    = 1'b0;
    align_count  = 0;
    wait (loaded);
    take_state();
  end

  // Follow every change of the filter and the band
  always @(changed, band) begin
    account();
    take_state();
  end

  // Restart the next cycle kappa e after an injected edge
  always @(inject) begin
    account();
    phase     = -kappa * inject_error_s * frequency(seconds());
    restarted = 1'b1;
  end

  // Place the edges when the divider is released
  // The edges are put at align_offset_s plus whole periods from now, and align_count
  // tells the divider how many of them come before its count starts, so the replaced
  // edge lands align_offset_s after N periods.
  always @(align) begin
    real cycles;
    account();
    cycles      = -align_offset_s * frequency(seconds());
    phase       = cycles - $floor(cycles);
    align_count = int'($floor(cycles));
  end

  // Run the cycles
  initial begin
    logic replaced;
    real  now_s, rate;
    wait (loaded);
    forever begin
      replaced = select;
      if (replaced) begin

        // open the window a quarter period ahead and hold the own edge's time
        advance_to(0.75);
        now_s      = seconds();
        rate       = frequency(now_s);
        own_edge_s = now_s + (1.0 - phase) / rate;
        period_s   = 1.0 / rate;
        restarted  = 1'b0;
        window     = ~window;
        #((own_edge_s - now_s) * 1e12);
        account();
        if (!restarted) phase -= 1.0;
        rise();

      end else begin
        advance_to(1.0);
        phase -= 1.0;
        rise();
      end

      // let the divider count the edge before the next select is read
      #0.001;
    end
  end

endmodule
