`timescale 1ps/1fs
// Logic testbench around the loop model

module logic_tb;
  import mdll_params::*;

  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr, ref_clk, pclk, locked, irq;

  mdll_loop u_loop (.*);

  localparam real PCLK_S = 10.0013e-9;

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

  // Case settings
  string case_name, params_path;
  int    ratio, seed, expect_trim, expect_band, windows, slip;
  real   closure_ps, limit_us;

  // Failures of this case
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("logic_tb: FAIL %s: %s", case_name, what);
  endtask

  function automatic real now_us();
    return seconds() * 1e6;
  endfunction

  // Watch the logic's own signals
  real locked_rise_s = -1.0, locked_fall_s = -1.0, lost_rise_s = -1.0;
  int  locked_rises = 0, locked_falls = 0;
  bit  seen_error[8];

  always @(posedge locked) begin
    locked_rises++;
    locked_rise_s = seconds();
  end
  always @(negedge locked) if (locked_rises > 0) begin
    locked_falls++;
    locked_fall_s = seconds();
  end
  always @(posedge u_loop.u_ctrl.ref_lost) lost_rise_s = seconds();
  always @(u_loop.u_ctrl.error_code) seen_error[u_loop.u_ctrl.error_code] = 1'b1;

  // Trace of every PFD comparison on request
  bit trace;
  always @(u_loop.pfd_compared) if (trace)
    $display("trace %.4f us: pfd %.3f ps, early %0d, band %0d, trim %0d, vctrl %.5f V, state %0d, fb count %0d",
             now_us(), u_loop.pfd_error_s * 1e12, u_loop.early, u_loop.band, u_loop.trim,
             u_loop.state_vctrl, u_loop.u_ctrl.state, u_loop.u_ctrl.fb_now);

  // Enable at the case's ratio and wait for lock or a limit
  real enabled_at_s;

  task automatic enable_and_wait(input real wait_us);
    logic [1:0] nsel;
    nsel = ratio == 12 ? 2'b00 : ratio == 14 ? 2'b01 : 2'b10;
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    repeat (4) @(posedge pclk);
    apb_write(5'h00, {11'd0, 2'b00, nsel, 1'b1});
    enabled_at_s = seconds();
    $display("logic_tb: %s: enabled at N = %0d", case_name, ratio);
    while (!locked && seconds() - enabled_at_s < wait_us * 1e-6) #1000;
  endtask

  task automatic read_status(output logic [2:0] code, output logic host_locked, output logic lost,
                             output logic [2:0] band, output logic [6:0] trim);
    logic [15:0] status, codes;
    apb_read(5'h04, status);
    apb_read(5'h08, codes);
    code        = status[3:1];
    host_locked = status[0];
    lost        = status[4];
    band        = codes[2:0];
    trim        = codes[9:3];
  endtask

  // Lock within the limit, then hold it
  task automatic expect_lock(input real within_us);
    logic [2:0] code, band;
    logic       host_locked, lost;
    logic [6:0] trim;
    enable_and_wait(within_us);
    repeat (12) @(posedge pclk);
    read_status(code, host_locked, lost, band, trim);
    if (!locked) begin
      fail($sformatf("no lock within %.2f us of enable (error code %0d, state %0d, band %0d, trim %0d)",
                     within_us, code, u_loop.u_ctrl.state, band, trim));
      return;
    end
    $display("logic_tb: %s: locked in %.3f us, band %0d, trim %0d", case_name,
             (locked_rise_s - enabled_at_s) * 1e6, band, trim);
    $display("lock_time_us = %.4f", (locked_rise_s - enabled_at_s) * 1e6);
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    if (!host_locked) fail("STATUS does not show locked while locked is high");
    if (code != 3'd0) fail($sformatf("error code %0d while locked", code));
  endtask

  task automatic expect_held(input real for_us);
    int falls;
    falls = locked_falls;
    #(for_us * 1e6);
    if (locked_falls != falls || !locked) fail($sformatf("lock lost within %.1f us after lock", for_us));
  endtask

  // Wait for an error code on STATUS
  task automatic expect_error(input logic [2:0] wanted, input real within_us);
    logic [2:0] code, band;
    logic       host_locked, lost;
    logic [6:0] trim;
    real        start_s;
    start_s = seconds();
    code    = 3'd0;
    while (code != wanted && seconds() - start_s < within_us * 1e-6) begin
      #50000;
      read_status(code, host_locked, lost, band, trim);
    end
    if (code != wanted) begin
      fail($sformatf("error code %0d expected within %.1f us, STATUS shows %0d (state %0d, band %0d, trim %0d)",
                     wanted, within_us, code, u_loop.u_ctrl.state, band, trim));
      return;
    end
    $display("logic_tb: %s: error code %0d at %.3f us", case_name, code, now_us());
    $display("error_code = %0d", code);
  endtask

  // Halted: no lock, vctrl held mid-window, injection off
  task automatic expect_halted();
    repeat (4) @(posedge ref_clk);
    if (locked_rises != 0) fail("locked rose before the error");
    if (u_loop.ctrl_hold != 2'b01) fail($sformatf("hold = %b after the error, expected 01", u_loop.ctrl_hold));
    if (u_loop.ctrl_inj_en) fail("injection still on after the error");
  endtask

  // Reference stopped while locked, then back
  task automatic run_ref_loss();
    logic [2:0] code, band;
    logic       host_locked, lost;
    logic [6:0] trim;
    real        stop_s, resume_s, deadline_s;
    expect_lock(3.0);
    if (!locked) return;
    #500000;
    stop_s   = seconds() + 0.1e-6;
    resume_s = stop_s + 2e-6;
    ref_stop_from_s  = stop_s;
    ref_stop_until_s = resume_s;
    $display("logic_tb: %s: reference stops at %.3f us for 2 us", case_name, stop_s * 1e6);

    // locked low and hold mid-window within 3 pclk cycles of the loss flag
    wait (lost_rise_s > 0.0);
    #(3.0 * PCLK_S * 1e12);
    if (locked) fail("locked still high 3 pclk cycles after the loss flag");
    if (u_loop.ctrl_hold != 2'b01) fail($sformatf("hold = %b 3 pclk cycles after the loss flag", u_loop.ctrl_hold));
    if (locked_fall_s < 0.0) fail("locked never fell");
    else $display("logic_tb: %s: loss flag %.1f ns after the stop, locked low %.1f ns after the flag", case_name,
                  (lost_rise_s - stop_s) * 1e9, (locked_fall_s - lost_rise_s) * 1e9);

    // error 3 while the reference is missing
    read_status(code, host_locked, lost, band, trim);
    if (code != 3'd3 || !lost || host_locked)
      fail($sformatf("STATUS during the loss: code %0d, lost %0d, locked %0d (expected 3, 1, 0)", code, lost, host_locked));

    // lock again once it is back
    wait (seconds() >= resume_s);
    deadline_s = resume_s + 5e-6;
    while (!locked && seconds() < deadline_s) #1000;
    if (!locked) begin
      fail($sformatf("no lock within 5 us of the reference's return (state %0d, error %0d)",
                     u_loop.u_ctrl.state, u_loop.u_ctrl.error_code));
      return;
    end
    $display("logic_tb: %s: locked again %.3f us after the reference returned", case_name,
             (locked_rise_s - resume_s) * 1e6);
    repeat (12) @(posedge pclk);
    read_status(code, host_locked, lost, band, trim);
    if (code != 3'd0 || lost || !host_locked)
      fail($sformatf("STATUS after relock: code %0d, lost %0d, locked %0d (expected 0, 0, 1)", code, lost, host_locked));
  endtask

  // fb jittered about its place over many lock windows
  task automatic run_jitter();
    int falls;
    expect_lock(3.0);
    if (!locked) return;
    foreach (seen_error[i]) seen_error[i] = 1'b0;
    falls       = locked_falls;
    fb_jitter_s = 3e-12;
    $display("logic_tb: %s: fb jittered by +-3 ps for %0d windows of %0d cycles", case_name, windows,
             u_loop.u_ctrl.MONITOR_CYCLES);
    repeat (windows * u_loop.u_ctrl.MONITOR_CYCLES) @(posedge ref_clk);
    if (locked_falls != falls) fail($sformatf("locked fell %0d times under jitter", locked_falls - falls));
    if (seen_error[4]) fail("error 4 under jitter");
    $display("locked_falls = %0d", locked_falls - falls);
  endtask

  // fb edges dropped or added while locked
  task automatic run_slip();
    expect_lock(3.0);
    if (!locked) return;
    #500000;
    slip_at_s = seconds() + 0.1e-6;
    slip_kind = slip;
    $display("logic_tb: %s: %0d fb edges %s at %.3f us", case_name, slip < 0 ? -slip : slip,
             slip < 0 ? "dropped" : "added", slip_at_s * 1e6);
    expect_error(3'd4, 3.0);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case=NAME is required");
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic_tb: +params=FILE is required");
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 16;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("gain_scale=%f", gain_scale)) gain_scale = 1.0;
    if (!$value$plusargs("closure_ps=%f", closure_ps)) closure_ps = 0.0;
    if (!$value$plusargs("expect_trim=%d", expect_trim)) expect_trim = -1;
    if (!$value$plusargs("expect_band=%d", expect_band)) expect_band = -1;
    if (!$value$plusargs("windows=%d", windows)) windows = 10000;
    if (!$value$plusargs("slip=%d", slip)) slip = -2;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 3.0;
    trace = $test$plusargs("trace");
    if (ratio != 12 && ratio != 14 && ratio != 16) $fatal(1, "logic_tb: +ratio must be 12, 14 or 16");
    seed_streams(seed);
    closure_s = closure_ps * 1e-12;
    load(params_path);
    loaded = 1'b1;
    $display("logic_tb: %s: corner %s, N = %0d, gain scale %.4f, closure %.1f ps", case_name, corner, ratio,
             gain_scale, closure_ps);

    case (case_name)
      "lock": begin
        expect_lock(limit_us);
        if (locked) expect_held(2.0);
        if (locked && expect_band >= 0 && u_loop.ctrl_band != 3'(expect_band))
          fail($sformatf("locked in band %0d, expected %0d", u_loop.ctrl_band, expect_band));
      end
      "trim_code": begin
        expect_lock(limit_us);
        if (seen_error[2]) fail("error 2 raised during the trim");
        if (locked && (int'(u_loop.ctrl_trim) < expect_trim - 1 || int'(u_loop.ctrl_trim) > expect_trim + 1))
          fail($sformatf("trim code %0d, expected %0d within one", u_loop.ctrl_trim, expect_trim));
      end
      "trim_fail": begin
        enable_and_wait(0.0);
        expect_error(3'd2, 20.0);
        expect_halted();
      end
      "range_error": begin
        enable_and_wait(0.0);
        expect_error(3'd1, 20.0);
        expect_halted();
      end
      "ref_loss": run_ref_loss();
      "jitter":   run_jitter();
      "slip":     run_slip();
      default: $fatal(1, "logic_tb: unknown case %s", case_name);
    endcase

    $display("logic_tb: %s: %0d failures at %.3f us", case_name, failures, now_us());
    $display("case_failures = %0d", failures);
    $finish;
  end

endmodule
