`timescale 1ps/1fs
// MDLL loop model

package mdll_params;

  // Parameter file
  string corner;
  real   vdd_v, fref_hz;
  real   vctrl_fast_v, vctrl_slow_v, vctrl_mid_v, hold_fast_v, hold_slow_v, clamp_fast_v, clamp_slow_v;
  real   ring_fast_hz[8], ring_slow_hz[8];
  real   pushing_pct_per_pct, buffer_ps_per_mv;
  real   icp_dn_a, trim_ratio_base, trim_ratio_bit[7];
  real   pfd_reset_s, c1_f, r_ohm, c2_f;
  real   kappa, path_offset_s, detector_offset_s;
  real   dip_depth_v, dip_s;

  // Run settings
  logic  loaded = 1'b0;
  real   gain_scale = 1.0;
  real   preset_vctrl_v = 0.0;
  real   ripple_v = 0.0, ripple_hz = 0.0, ripple_start_s = 0.0;

  // The arbiter's noise is about a third of one trim code (0.32 ps at tt), so the decision
  // dithers at balance while a 16-cycle average still resolves one code.
  real   detector_sigma_s = 0.1e-12;
  real   detector_delay_s = 20e-12;

  longint unsigned detector_random = 64'h9e3779b97f4a7c15;
  longint unsigned jitter_random   = 64'hd1b54a32d192ed03;

  // Simulation time in seconds
  // $realtime is read into a variable first, because a product with it is rounded to
  // whole time units in this simulator.
  function automatic real seconds();
    real now;
    now = $realtime;
    return now * 1e-12;
  endfunction

  // Uniform in (0, 1), xorshift64*
  function automatic real uniform(inout longint unsigned state);
    longint unsigned word;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    word = state * 64'h2545f4914f6cdd1d;
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Standard normal, Box-Muller
  function automatic real gaussian(inout longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic void seed_streams(input int seed);
    detector_random = 64'h9e3779b97f4a7c15 ^ (longint'(seed) * 64'hbf58476d1ce4e5b9);
    jitter_random   = 64'hd1b54a32d192ed03 ^ (longint'(seed) * 64'h94d049bb133111eb);
    if (detector_random == 0) detector_random = 1;
    if (jitter_random == 0) jitter_random = 1;
  endfunction

  // Supply deviation from nominal
  function automatic real supply_deviation(input real t_s);
    if (ripple_v == 0.0 || t_s < ripple_start_s) return 0.0;
    return ripple_v * $sin(6.283185307179586 * ripple_hz * (t_s - ripple_start_s));
  endfunction

  // Words of a line, split at blanks
  typedef string words_t[$];

  function automatic words_t split(input string line);
    words_t words;
    string  word;
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      byte c;
      c = line.getc(i);
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  // Read one parameter file; stop on a missing, repeated, unknown or unparsed key
  function automatic void load(input string path);
    int         file, count;
    string      line, key, text;
    words_t     words;
    real        value;
    bit         seen[string];
    string      expected[$];
    int         errors;

    expected = '{"corner", "vdd_v", "fref_hz", "vctrl_fast_v", "vctrl_slow_v", "vctrl_mid_v",
                 "hold_fast_v", "hold_slow_v", "clamp_fast_v", "clamp_slow_v", "pushing_pct_per_pct", "buffer_ps_per_mv",
                 "icp_dn_a", "trim_ratio_base", "pfd_reset_s", "c1_f", "r_ohm", "c2_f", "kappa",
                 "path_offset_s", "detector_offset_s", "dip_v", "dip_s"};
    for (int k = 0; k < 8; k++) begin
      expected.push_back($sformatf("ring_b%0d_fast_hz", k));
      expected.push_back($sformatf("ring_b%0d_slow_hz", k));
    end
    for (int j = 0; j < 7; j++) expected.push_back($sformatf("trim_ratio_bit%0d", j));

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot open %s", path);
    errors = 0;
    while ($fgets(line, file) > 0) begin

      // skip blank and comment lines
      words = split(line);
      if (words.size() == 0 || words[0].getc(0) == "#") continue;
      if (words.size() != 2) begin
        $display("params: %s: cannot parse line: %s", path, line);
        errors++;
        continue;
      end
      key  = words[0];
      text = words[1];
      if (seen.exists(key)) begin
        $display("params: %s: key %s is given twice", path, key);
        errors++;
        continue;
      end
      seen[key] = 1'b1;

      if (key == "corner") begin
        corner = text;
        continue;
      end

      // numbers only
      count = 0;
      foreach (expected[i]) if (expected[i] == key) count++;
      if (count == 0) begin
        $display("params: %s: unknown key %s", path, key);
        errors++;
        continue;
      end
      if (!is_number(text) || $sscanf(text, "%f", value) != 1) begin
        $display("params: %s: key %s has no number: %s", path, key, text);
        errors++;
        continue;
      end
      store(key, value);
    end
    $fclose(file);

    foreach (expected[i]) if (!seen.exists(expected[i])) begin
      $display("params: %s: key %s is missing", path, expected[i]);
      errors++;
    end
    if (errors != 0) $fatal(1, "params: %s has %0d bad or missing keys", path, errors);
    check_ranges(path);
  endfunction

  function automatic bit is_number(input string text);
    int digits;
    digits = 0;
    for (int i = 0; i < text.len(); i++) begin
      byte c;
      c = text.getc(i);
      if (c >= "0" && c <= "9") digits++;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 1'b0;
    end
    return digits > 0;
  endfunction

  function automatic void store(input string key, input real value);
    case (key)
      "vdd_v":               vdd_v = value;
      "fref_hz":             fref_hz = value;
      "vctrl_fast_v":        vctrl_fast_v = value;
      "vctrl_slow_v":        vctrl_slow_v = value;
      "vctrl_mid_v":         vctrl_mid_v = value;
      "hold_fast_v":         hold_fast_v = value;
      "hold_slow_v":         hold_slow_v = value;
      "clamp_fast_v":        clamp_fast_v = value;
      "clamp_slow_v":        clamp_slow_v = value;
      "pushing_pct_per_pct": pushing_pct_per_pct = value;
      "buffer_ps_per_mv":    buffer_ps_per_mv = value;
      "icp_dn_a":            icp_dn_a = value;
      "trim_ratio_base":     trim_ratio_base = value;
      "pfd_reset_s":         pfd_reset_s = value;
      "c1_f":                c1_f = value;
      "r_ohm":               r_ohm = value;
      "c2_f":                c2_f = value;
      "kappa":               kappa = value;
      "path_offset_s":       path_offset_s = value;
      "detector_offset_s":   detector_offset_s = value;
      "dip_v":               dip_depth_v = value;
      "dip_s":               dip_s = value;
      default: begin
        for (int k = 0; k < 8; k++) begin
          if (key == $sformatf("ring_b%0d_fast_hz", k)) ring_fast_hz[k] = value;
          if (key == $sformatf("ring_b%0d_slow_hz", k)) ring_slow_hz[k] = value;
        end
        for (int j = 0; j < 7; j++)
          if (key == $sformatf("trim_ratio_bit%0d", j)) trim_ratio_bit[j] = value;
      end
    endcase
  endfunction

  // Refuse values that the equations cannot use
  function automatic void check_ranges(input string path);
    if (vdd_v <= 0.0 || fref_hz <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || r_ohm <= 0.0 ||
        icp_dn_a <= 0.0 || pfd_reset_s < 0.0 || dip_s < 0.0)
      $fatal(1, "params: %s: a supply, frequency, capacitor, resistor, current or delay is not positive", path);
    if (!(clamp_fast_v <= vctrl_fast_v && vctrl_fast_v < vctrl_mid_v && vctrl_mid_v < vctrl_slow_v &&
          vctrl_slow_v <= clamp_slow_v))
      $fatal(1, "params: %s: control levels out of order (clamp_fast <= fast < mid < slow <= clamp_slow)", path);
    if (!(clamp_fast_v <= hold_fast_v && hold_fast_v < vctrl_mid_v && vctrl_mid_v < hold_slow_v &&
          hold_slow_v <= clamp_slow_v))
      $fatal(1, "params: %s: hold levels out of order (clamp_fast <= hold_fast < mid < hold_slow <= clamp_slow)", path);
    for (int k = 0; k < 8; k++)
      if (ring_fast_hz[k] <= 0.0 || ring_slow_hz[k] <= 0.0)
        $fatal(1, "params: %s: ring band %0d has a frequency that is not positive", path, k);
  endfunction

  // Ring gain of a band (1/V), constant under the log-linear law
  function automatic real kvco_rel(input int b);
    return $ln(ring_fast_hz[b] / ring_slow_hz[b]) / (vctrl_slow_v - vctrl_fast_v);
  endfunction

  // Loop gain a reference cycle, with the down current
  function automatic real loop_gain(input int b);
    return kvco_rel(b) * icp_dn_a * gain_scale / ((c1_f + c2_f) * fref_hz);
  endfunction

  // vctrl that puts band b at frequency f, within the clamps
  function automatic real vctrl_for(input int b, input real f_hz);
    real log_fast, log_slow, v;
    log_fast = $ln(ring_fast_hz[b]);
    log_slow = $ln(ring_slow_hz[b]);
    v = vctrl_slow_v - ($ln(f_hz) - log_slow) / (log_fast - log_slow) * (vctrl_slow_v - vctrl_fast_v);
    return v < clamp_fast_v ? clamp_fast_v : v > clamp_slow_v ? clamp_slow_v : v;
  endfunction

  // Test controls of the loop
  real  ref_step_s = 0.0;
  real  ref_step_edge_s = 0.0;
  real  ref_stop_from_s = 0.0, ref_stop_until_s = 0.0;
  real  closure_s = 0.0;
  real  fb_jitter_s = 0.0;
  real  slip_at_s = 0.0;
  int   slip_kind = 0;
  logic manual = 1'b0;
  logic manual_bias_en = 1'b0, manual_inj_en = 1'b0, manual_div_en = 1'b0, manual_pfd_rst = 1'b1;
  logic [1:0] manual_hold = 2'b01, manual_nsel = 2'b00;
  logic [2:0] manual_band = 3'd0;
  logic [6:0] manual_trim = 7'd64;

endpackage

// Blocks around the calibration logic
module mdll_loop (
  input  logic        rst_n,
  input  logic        psel, penable, pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready, pslverr,
  output logic        ref_clk, pclk,
  output logic        locked, irq
);
  import mdll_params::*;

  real ref_next_rise_s;

  // Reference at fref, with a phase step and a stop on request
  initial begin
    real edge_s;
    ref_clk         = 1'b0;
    ref_next_rise_s = 1.0;
    wait (loaded);
    edge_s = 2e-9;
    forever begin
      if (ref_stop_until_s > 0.0 && edge_s >= ref_stop_from_s && edge_s < ref_stop_until_s)
        edge_s = ref_stop_until_s;
      ref_next_rise_s = edge_s;
      #((edge_s - seconds()) * 1e12);
      ref_clk = 1'b1;
      #(0.5e12 / fref_hz);
      ref_clk = 1'b0;
      edge_s += 1.0 / fref_hz;
      if (ref_step_s != 0.0) begin
        edge_s         += ref_step_s;
        ref_step_edge_s = edge_s;
        ref_step_s      = 0.0;
      end
    end
  end

  // Host clock, 100 MHz and unrelated to the reference
  initial begin
    pclk = 1'b0;
    #1300;
    forever #5000.65 pclk = ~pclk;
  end

  // Calibration logic
  logic       early;
  logic       fb_logic;
  logic       ctrl_bias_en, ctrl_inj_en, ctrl_div_en, ctrl_pfd_rst;
  logic [1:0] ctrl_hold, ctrl_nsel;
  logic [2:0] ctrl_band;
  logic [6:0] ctrl_trim;

  mdll_ctrl u_ctrl (
    .ref_clk(ref_clk), .pclk(pclk), .fb_clk(fb_logic), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .early(early), .bias_en(ctrl_bias_en), .hold(ctrl_hold), .inj_en(ctrl_inj_en),
    .div_en(ctrl_div_en), .pfd_rst(ctrl_pfd_rst), .band(ctrl_band), .trim(ctrl_trim),
    .nsel(ctrl_nsel), .locked(locked), .irq(irq)
  );

  // Codes to the blocks, from the logic or from the step scenario
  logic       bias_en, inj_en, div_en, pfd_rst;
  logic [1:0] hold, nsel;
  logic [2:0] band;
  logic [6:0] trim;

  assign bias_en = manual ? manual_bias_en : ctrl_bias_en;
  assign inj_en  = manual ? manual_inj_en  : ctrl_inj_en;
  assign div_en  = manual ? manual_div_en  : ctrl_div_en;
  assign pfd_rst = manual ? manual_pfd_rst : ctrl_pfd_rst;
  assign hold    = manual ? manual_hold    : ctrl_hold;
  assign nsel    = manual ? manual_nsel    : ctrl_nsel;
  assign band    = manual ? manual_band    : ctrl_band;
  assign trim    = manual ? manual_trim    : ctrl_trim;

  // Analog blocks
  logic up, dn, hold_on, changed, ring_clk, window, inject, tc, fb_count, fb;
  logic align;
  real  current_a, hold_v, state_time_s, state_v1, state_vctrl, state_current_a, dip_now_v;
  real  own_edge_s, period_s, inject_error_s, pfd_error_s;
  logic pfd_compared;
  int   align_count;

  mdll_pump u_pump (
    .up(up), .dn(dn), .trim(trim), .hold(hold), .current_a(current_a), .hold_on(hold_on), .hold_v(hold_v)
  );

  mdll_filter u_filter (
    .ref_clk(ref_clk), .current_a(current_a), .hold_on(hold_on), .hold_v(hold_v),
    .state_time_s(state_time_s), .state_v1(state_v1), .state_vctrl(state_vctrl),
    .state_current_a(state_current_a), .dip_now_v(dip_now_v), .changed(changed)
  );

  mdll_ring u_ring (
    .bias_en(bias_en), .band(band), .state_time_s(state_time_s), .state_v1(state_v1),
    .state_vctrl(state_vctrl), .state_current_a(state_current_a), .dip_now_v(dip_now_v),
    .changed(changed), .select(tc && inj_en), .inject(inject), .inject_error_s(inject_error_s),
    .align(align), .align_offset_s(closure_s), .clk(ring_clk), .align_count(align_count),
    .window(window), .own_edge_s(own_edge_s), .period_s(period_s)
  );

  mdll_injection u_injection (
    .ref_clk(ref_clk), .ref_next_rise_s(ref_next_rise_s), .window(window), .own_edge_s(own_edge_s),
    .period_s(period_s), .inject(inject), .error_s(inject_error_s)
  );

  mdll_detector u_detector (.inject(inject), .error_s(inject_error_s), .early(early));

  mdll_divider u_divider (
    .clk(ring_clk), .nsel(nsel), .en(div_en), .start_count(align_count), .tc(tc), .fb(fb_count)
  );

  mdll_pfd u_pfd (
    .ref_clk(ref_clk), .fb(fb), .rst(pfd_rst), .up(up), .dn(dn), .error_s(pfd_error_s),
    .compared(pfd_compared)
  );

  // Place the ring's edges when the divider is released
  initial align = 1'b0;
  always @(posedge div_en) align = ~align;

  // fb to the logic, with jitter about its place on request
  // A jittered edge may come before the ring's own edge, so it is timed from the edge
  // time that the ring holds when the window opens.
  logic fb_timed = 1'b0;

  assign fb = fb_count;

  always @(posedge fb) if (!(fb_jitter_s > 0.0 && inj_en)) begin
    fb_timed = 1'b1;
    fb_timed <= #1000 1'b0;
  end

  always @(window) if (fb_jitter_s > 0.0 && inj_en) begin
    real at_s;
    at_s = own_edge_s + fb_jitter_s * (2.0 * uniform(jitter_random) - 1.0);
    #((at_s - seconds()) * 1e12);
    fb_timed = 1'b1;
    #1000;
    fb_timed = 1'b0;
  end

  // Slip of the logic's count on request: |slip_kind| edges dropped, or added in mid-cycle
  // The PFD keeps its own fb, because a loop that sees the slip makes up the lost cycle
  // within the window and the count would not show it.
  logic slip_drop = 1'b0, slip_extra = 1'b0;

  assign fb_logic = (fb_timed && !slip_drop) || slip_extra;

  initial begin
    wait (loaded && slip_kind != 0);
    #((slip_at_s - seconds()) * 1e12);
    @(negedge ref_clk);
    $display("loop: fb slip of %0d edges at %.4f us", slip_kind, seconds() * 1e6);
    repeat (slip_kind < 0 ? -slip_kind : slip_kind) begin
      if (slip_kind < 0) begin
        slip_drop = 1'b1;
        @(posedge fb_timed);
        @(negedge fb_timed);
        slip_drop = 1'b0;
      end else begin
        slip_extra = 1'b1;
        #1000;
        slip_extra = 1'b0;
        @(negedge ref_clk);
      end
    end
  end

endmodule

// Loop model runs
module mdll_model;
  import mdll_params::*;

  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr, ref_clk, pclk, locked, irq;

  mdll_loop u_loop (.*);

  // APB transfers on pclk
  task automatic apb_write(input logic [4:0] address, input logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1;
    data = prdata;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  function automatic real now_s();
    return seconds();
  endfunction

  // Settings from the command line
  string params_path, scenario;
  int    ratio, seed, run_band, run_trim;
  real   max_us, closure_ps, ripple_mv, fb_jitter_ps;

  function automatic logic [1:0] nsel_of(input int n);
    return n == 12 ? 2'b00 : n == 14 ? 2'b01 : 2'b10;
  endfunction

  task automatic read_settings();
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=FILE is required");
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 16;
    if (!$value$plusargs("closure_ps=%f", closure_ps)) closure_ps = 0.0;
    if (!$value$plusargs("gain_scale=%f", gain_scale)) gain_scale = 1.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("max_us=%f", max_us)) max_us = 20.0;
    if (!$value$plusargs("band=%d", run_band)) run_band = -1;
    if (!$value$plusargs("trim=%d", run_trim)) run_trim = -1;
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 10.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 20e6;
    if (!$value$plusargs("fb_jitter_ps=%f", fb_jitter_ps)) fb_jitter_ps = 0.0;
    trace = $test$plusargs("trace");
    if (ratio != 12 && ratio != 14 && ratio != 16) $fatal(1, "model: +ratio must be 12, 14 or 16, got %0d", ratio);
    if (scenario != "lock" && scenario != "step" && scenario != "ripple")
      $fatal(1, "model: +scenario must be lock, step or ripple, got %s", scenario);
    if (gain_scale <= 0.0) $fatal(1, "model: +gain_scale must be positive");
    if (max_us <= 0.0) $fatal(1, "model: +max_us must be positive");
    if (scenario == "step" && (run_band < 0 || run_band > 7 || run_trim < 0 || run_trim > 127))
      $fatal(1, "model: the step scenario needs +band=0..7 and +trim=0..127");
    seed_streams(seed);
    closure_s   = closure_ps * 1e-12;
    fb_jitter_s = fb_jitter_ps * 1e-12;
  endtask

  // Record the rise of locked
  real locked_at_s = -1.0;
  always @(posedge locked) locked_at_s = now_s();

  // Enable through the registers and wait for lock
  task automatic run_to_lock(output real enabled_at_s);
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    repeat (4) @(posedge pclk);
    apb_write(5'h00, {11'd0, 2'b00, nsel_of(ratio), 1'b1});
    enabled_at_s = now_s();
    while (!locked && now_s() < max_us * 1e-6) #1000;
  endtask

  task automatic report_lock(input real enabled_at_s);
    logic [15:0] status, codes;
    repeat (12) @(posedge pclk);
    apb_read(5'h04, status);
    apb_read(5'h08, codes);
    $display("locked = %0d", locked_at_s >= 0.0 ? 1 : 0);
    $display("lock_time_us = %.4f", locked_at_s >= 0.0 ? (locked_at_s - enabled_at_s) * 1e6 : max_us);
    $display("error_code = %0d", status[3:1]);
    $display("band = %0d", codes[2:0]);
    $display("trim = %0d", codes[9:3]);
    $display("g_estimate = %.4f", loop_gain(codes[2:0]));
  endtask

  // PFD errors with their times
  real errors_s[$], error_times_s[$];
  bit  trace;
  always @(u_loop.pfd_compared) begin
    errors_s.push_back(u_loop.pfd_error_s);
    error_times_s.push_back(now_s());
    if (trace)
      $display("trace %.4f us: pfd %.3f ps, early %0d, band %0d, trim %0d, vctrl %.5f V, state %0d",
               now_s() * 1e6, u_loop.pfd_error_s * 1e12, u_loop.early, u_loop.band, u_loop.trim,
               u_loop.state_vctrl, u_loop.u_ctrl.state);
  end

  // Step: hold the codes, settle, move the reference by 20 ps
  task automatic run_step();
    real  settled_s, step_edge_s;
    int   first;
    manual         = 1'b1;
    manual_bias_en = 1'b1;
    manual_band    = 3'(run_band);
    manual_trim    = 7'(run_trim);
    manual_nsel    = nsel_of(ratio);
    manual_hold    = 2'b00;
    preset_vctrl_v = vctrl_for(run_band, ratio * fref_hz);
    loaded         = 1'b1;

    // close the loop on a reference edge, release the PFD a cycle later
    repeat (8) @(posedge ref_clk);
    manual_div_en = 1'b1;
    manual_inj_en = 1'b1;
    @(posedge ref_clk);
    @(negedge ref_clk);
    manual_pfd_rst = 1'b0;

    // settle, then step
    repeat (300) @(posedge ref_clk);
    ref_step_s = 20e-12;
    wait (ref_step_edge_s > 0.0);
    step_edge_s = ref_step_edge_s;
    repeat (10) @(posedge ref_clk);

    first = -1;
    foreach (error_times_s[i]) if (first < 0 && error_times_s[i] >= step_edge_s - 1e-12) first = i;
    if (first < 10 || first + 7 > errors_s.size()) $fatal(1, "model: the step's PFD errors were not seen");
    settled_s = 0.0;
    for (int i = first - 10; i < first; i++) settled_s += errors_s[i] / 10.0;
    for (int k = 0; k < 7; k++) $display("step_error_ps_%0d = %.4f", k, errors_s[first + k] * 1e12);
    $display("settled_error_ps = %.4f", settled_s * 1e12);
    $display("g_estimate = %.4f", loop_gain(run_band));
    $display("kappa = %.4f", kappa);
  endtask

  // Ripple: from lock, edges of the output buffer against the ideal grid
  real out_edges_s[$];
  logic recording = 1'b0;
  always @(posedge u_loop.ring_clk) if (recording)
    out_edges_s.push_back(now_s() + buffer_ps_per_mv * 1e-12 * supply_deviation(now_s()) * 1e3);

  task automatic run_ripple();
    real enabled_at_s, grid_s, origin_s, offset_s, lowest, highest, pattern_low, pattern_high;
    real mean_s[], deviation_s[];
    int  count[], positions[];
    run_to_lock(enabled_at_s);
    if (!locked) begin
      $display("locked = 0");
      $display("error: no lock within %.1f us, so no ripple run", max_us);
      $finish;
    end
    #200000;
    ripple_v       = ripple_mv * 1e-3;
    ripple_start_s = now_s();
    #(2e12 / ripple_hz);

    // record ten ripple periods from a reference edge
    @(posedge ref_clk);
    origin_s  = now_s();
    recording = 1'b1;
    #(10e12 / ripple_hz);
    recording = 1'b0;

    // remove the pattern that each edge position has without ripple
    grid_s = 1.0 / (ratio * fref_hz);
    mean_s = new[ratio];
    count  = new[ratio];
    deviation_s = new[out_edges_s.size()];
    positions   = new[out_edges_s.size()];
    foreach (out_edges_s[i]) begin
      real slots;
      slots          = $floor((out_edges_s[i] - origin_s) / grid_s + 0.5);
      deviation_s[i] = out_edges_s[i] - origin_s - slots * grid_s;
      positions[i]   = int'(slots) % ratio;
      mean_s[positions[i]] += deviation_s[i];
      count[positions[i]]++;
    end
    foreach (mean_s[j]) mean_s[j] = count[j] > 0 ? mean_s[j] / count[j] : 0.0;
    lowest = 1.0; highest = -1.0; pattern_low = 1.0; pattern_high = -1.0;
    foreach (deviation_s[i]) begin
      real supply_part;
      supply_part  = deviation_s[i] - mean_s[positions[i]];
      lowest       = supply_part < lowest ? supply_part : lowest;
      highest      = supply_part > highest ? supply_part : highest;
      pattern_low  = deviation_s[i] < pattern_low ? deviation_s[i] : pattern_low;
      pattern_high = deviation_s[i] > pattern_high ? deviation_s[i] : pattern_high;
    end
    $display("locked = 1");
    $display("ripple_edges = %0d", out_edges_s.size());
    $display("supply_jitter_ps = %.4f", (highest - lowest) * 1e12);
    $display("grid_jitter_ps = %.4f", (pattern_high - pattern_low) * 1e12);
  endtask

  initial begin
    real enabled_at_s;
    read_settings();
    load(params_path);
    $display("corner = %s", corner);
    if (scenario == "step") begin
      run_step();
    end else begin
      loaded = 1'b1;
      if (scenario == "lock") begin
        run_to_lock(enabled_at_s);
        report_lock(enabled_at_s);
      end else begin
        run_ripple();
      end
    end
    $finish;
  end

endmodule
