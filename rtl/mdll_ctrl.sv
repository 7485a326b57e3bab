// MDLL calibration and lock control

module mdll_ctrl #(
  parameter int BIAS_CYCLES    = 25,
  parameter int DIVIDER_LEAD   = 8,
  parameter int STEP_GAP       = 3,
  parameter int STEP_CYCLES    = 32,
  parameter int FINAL_CYCLES   = 64,
  parameter int END_WAIT       = 4,
  parameter int END_CYCLES     = 100,
  parameter int SETTLE_CYCLES  = 52,
  parameter int SETTLE_LIMIT   = 120,
  parameter int QUIET_CYCLES   = 16,
  parameter int TRIM_WAIT      = 25,
  parameter int TRIM_WAIT_STEP = 5,
  parameter int READ_MIN_WAIT  = 3,
  parameter int CHECK_WAIT     = 9,
  parameter int JUMP_WAIT      = 40,
  parameter int MONITOR_CYCLES = 32,
  parameter int REF_DIV_BIT    = 2,
  parameter int LOSS_CYCLES    = 6
) (
  input  logic        ref_clk, pclk, fb_clk, rst_n,
  input  logic        psel, penable, pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready, pslverr,
  input  logic        early,
  output logic        bias_en,
  output logic [1:0]  hold,
  output logic        inj_en, div_en, pfd_rst,
  output logic [2:0]  band,
  output logic [6:0]  trim,
  output logic [1:0]  nsel,
  output logic        locked, irq
);

  typedef logic [7:0] count_t;
  typedef logic [7:0] timer_t;

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    BAND      = 4'd2,
    NEIGHBOUR = 4'd3,
    WINDOW    = 4'd4,
    CLOSE     = 4'd5,
    SETTLE    = 4'd6,
    TRIM      = 4'd7,
    CHECK     = 4'd8,
    LOCKED    = 4'd9,
    HALT      = 4'd10
  } state_t;

  typedef enum logic [1:0] {
    CHECK_UPPER  = 2'd0,
    CHECK_LOWER  = 2'd1,
    CHECK_BOTTOM = 2'd2,
    CHECK_TOP    = 2'd3
  } check_t;

  localparam logic [1:0] HOLD_RUN  = 2'b00;
  localparam logic [1:0] HOLD_MID  = 2'b01;
  localparam logic [1:0] HOLD_SLOW = 2'b10;
  localparam logic [1:0] HOLD_FAST = 2'b11;

  localparam logic [2:0] ERROR_NONE    = 3'd0;
  localparam logic [2:0] ERROR_RANGE   = 3'd1;
  localparam logic [2:0] ERROR_TRIM    = 3'd2;
  localparam logic [2:0] ERROR_REF     = 3'd3;
  localparam logic [2:0] ERROR_UNLOCK  = 3'd4;

  localparam logic [6:0] TRIM_START = 7'd64;
  localparam int         AVERAGE    = 16;
  localparam int         SCALE      = FINAL_CYCLES / STEP_CYCLES;

  localparam int STATUS_BITS = 36;

  // Resets

  logic       ref_lost;
  logic [4:0] ctrl_q;
  logic       ref_rst_n, tick_rst_n, pclk_rst_n, fb_rst_n;
  logic       sequencer_arst_n;

  // Hold the sequencer in reset while the reference is missing
  assign sequencer_arst_n = rst_n & ~ref_lost;

  mdll_reset_sync u_ref_reset  (.clk(ref_clk), .arst_n(sequencer_arst_n), .rst_n(ref_rst_n));
  mdll_reset_sync u_tick_reset (.clk(ref_clk), .arst_n(rst_n),            .rst_n(tick_rst_n));
  mdll_reset_sync u_pclk_reset (.clk(pclk),    .arst_n(rst_n),            .rst_n(pclk_rst_n));

  // Chain the fb domain's reset behind the reference side's
  // fb_clk is stopped during reset, so a simulation whose rst_n starts low would
  // otherwise never see a reset edge on the fb counter.
  mdll_reset_sync u_fb_reset   (.clk(fb_clk),  .arst_n(tick_rst_n),       .rst_n(fb_rst_n));

  // fb_clk domain

  count_t fb_count, fb_count_next, fb_gray;

  assign fb_count_next = fb_count + 8'd1;

  // Count fb edges in Gray code
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end

  // ref_clk domain

  // Divide the reference for the loss monitor
  // This counter has its own reset, so the divided copy resumes while the sequencer is
  // still held by the loss flag. It starts one count short of a change, so the first
  // change after reset comes on the first reference edge.
  logic [REF_DIV_BIT:0] ref_divider;

  always_ff @(posedge ref_clk or negedge tick_rst_n)
    if (!tick_rst_n) ref_divider <= {1'b0, {REF_DIV_BIT{1'b1}}};
    else             ref_divider <= ref_divider + 1'b1;

  // Sample the fb count and the detector on the falling edge
  // In lock the fb edge lies on the rising reference edge, so the falling edge sees a
  // settled count and a settled decision.
  count_t fb_gray_sync, fb_now;
  logic   early_sync;

  mdll_sync #(.WIDTH(8), .FALLING(1'b1)) u_fb_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_sync)
  );

  mdll_sync #(.FALLING(1'b1)) u_early_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(early), .q(early_sync)
  );

  function automatic count_t gray_to_binary(input count_t gray);
    count_t binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign fb_now = gray_to_binary(fb_gray_sync);

  // Take the host's enable and ratio
  // The three bits are taken only when they read the same on two cycles in a row, so a
  // write that reaches their synchronisers on different edges is never seen half done.
  logic [2:0] ctrl_sync, ctrl_last;
  logic       run_enable;
  logic [1:0] run_nsel;

  mdll_sync #(.WIDTH(3)) u_ctrl_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(ctrl_q[2:0]), .q(ctrl_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_last              <= '0;
      {run_nsel, run_enable} <= '0;
    end else begin
      ctrl_last <= ctrl_sync;
      if (ctrl_sync == ctrl_last) {run_nsel, run_enable} <= ctrl_sync;
    end

  // Count the cycles since the decision last changed
  logic       early_last;
  logic [4:0] quiet;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      early_last <= 1'b0;
      quiet      <= '0;
    end else begin
      early_last <= early_sync;
      if (early_sync != early_last) quiet <= '0;
      else if (quiet != 5'd31)      quiet <= quiet + 5'd1;
    end

  // Sequencer registers
  state_t     state;
  logic       phase;
  timer_t     timer;
  logic [2:0] index;
  count_t     snapshot, fast_count, mid_miss;
  logic [4:0] early_sum;
  logic [6:0] lower;
  logic       lower_late, retried;
  check_t     check;
  logic       monitor_on;
  timer_t     monitor_timer;
  count_t     monitor_snapshot;
  logic [2:0] error_code;
  logic       lock_toggle, error_toggle;
  logic       pfd_release;
  logic [15:0] run_cycles, lock_cycles;

  // Count and read results
  count_t     delta, monitor_delta;
  logic [4:0] early_total;
  logic       read_early, read_late, read_keep;
  logic       step_fast, monitor_bad, neighbour_closer, lock_found;
  logic       first_look, window_reached, window_missed, settled, end_nearer;
  logic [9:0] end_miss;
  logic [9:0] upper_excess, lower_deficit;
  logic [2:0] band_kept, band_next;
  logic [6:0] trim_kept, trim_next;

  assign delta         = fb_now - snapshot;
  assign monitor_delta = fb_now - monitor_snapshot;
  assign early_total   = early_sum + {4'd0, early_sync};

  assign read_early = early_total > 5'(AVERAGE / 2);
  assign read_late  = early_total < 5'(AVERAGE / 2);
  assign read_keep  = !read_early;

  assign step_fast   = delta > count_t'(STEP_CYCLES);
  assign monitor_bad = monitor_delta > count_t'(MONITOR_CYCLES + 1) ||
                       monitor_delta < count_t'(MONITOR_CYCLES - 1);

  // Compare the distances of the two neighbours from the target
  assign upper_excess     = 10'(fast_count) * 10'(SCALE) - 10'(FINAL_CYCLES);
  assign lower_deficit    = 10'(FINAL_CYCLES) - 10'(delta);
  assign neighbour_closer = upper_excess < lower_deficit;

  // Decide the window-end count after 32 cycles when it is clear by two counts
  assign first_look     = timer == timer_t'(END_CYCLES - STEP_CYCLES);
  assign window_reached = (hold == HOLD_SLOW) ?
                          (first_look ? delta <= count_t'(STEP_CYCLES - 2) : delta <= count_t'(END_CYCLES)) :
                          (first_look ? delta >= count_t'(STEP_CYCLES + 2) : delta >= count_t'(END_CYCLES));
  assign window_missed  = (hold == HOLD_SLOW) ?
                          (first_look ? delta >= count_t'(STEP_CYCLES + 2) : delta > count_t'(END_CYCLES)) :
                          (first_look ? delta <= count_t'(STEP_CYCLES - 2) : delta < count_t'(END_CYCLES));

  // Start the loop from mid-window when the mid-window count lay nearer the target
  count_t end_difference;

  assign end_difference = (delta > count_t'(STEP_CYCLES)) ? delta - count_t'(STEP_CYCLES)
                                                          : count_t'(STEP_CYCLES) - delta;
  assign end_miss       = 10'(end_difference) * 10'(SCALE);
  assign end_nearer     = !first_look || end_miss <= 10'(mid_miss);

  // Settle for at least SETTLE_CYCLES, then until the decision holds still
  assign settled = timer == '0 || (timer <= timer_t'(SETTLE_LIMIT - SETTLE_CYCLES) &&
                                   quiet >= 5'(QUIET_CYCLES - 1));

  assign lock_found = state == CHECK && phase && timer == '0 &&
                      ((check == CHECK_UPPER && !read_late && lower_late) ||
                       (check == CHECK_LOWER && !read_early));

  assign band_kept = step_fast ? band & ~(3'b001 << index) : band;
  assign band_next = (index != 3'd0) ? band_kept | (3'b001 << (index - 3'd1)) : band_kept;
  assign trim_kept = read_keep ? trim : trim & ~(7'b0000001 << index);
  assign trim_next = (index != 3'd0) ? trim_kept | (7'b0000001 << (index - 3'd1)) : trim_kept;

  // Size the wait before a trim read from its code step
  // A step of 2^b codes must fall under half a code by the middle of the averaged read.
  function automatic timer_t trim_wait(input logic [2:0] bit_index);
    int cycles;
    cycles = TRIM_WAIT - TRIM_WAIT_STEP * (5 - int'(bit_index));
    if (bit_index == 3'd6 || cycles < READ_MIN_WAIT) cycles = READ_MIN_WAIT;
    return timer_t'(cycles - 1);
  endfunction

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state            <= IDLE;
      phase            <= 1'b0;
      timer            <= '0;
      index            <= '0;
      snapshot         <= '0;
      fast_count       <= '0;
      mid_miss         <= '0;
      early_sum        <= '0;
      lower            <= '0;
      lower_late       <= 1'b0;
      retried          <= 1'b0;
      check            <= CHECK_UPPER;
      monitor_on       <= 1'b0;
      monitor_timer    <= '0;
      monitor_snapshot <= '0;
      error_code       <= ERROR_NONE;
      lock_toggle      <= 1'b0;
      error_toggle     <= 1'b0;
      pfd_release      <= 1'b0;
      run_cycles       <= '0;
      lock_cycles      <= '0;
      bias_en          <= 1'b0;
      hold             <= HOLD_MID;
      inj_en           <= 1'b0;
      div_en           <= 1'b0;
      band             <= '0;
      trim             <= TRIM_START;
      nsel             <= '0;
      locked           <= 1'b0;
    end else begin

      // Count reference cycles since enable
      if (state != IDLE && run_cycles != 16'hFFFF) run_cycles <= run_cycles + 16'd1;

      // Run the lock monitor
      if (monitor_on) begin
        if (monitor_timer == '0) begin
          monitor_timer    <= timer_t'(MONITOR_CYCLES - 1);
          monitor_snapshot <= fb_now;
        end else begin
          monitor_timer <= monitor_timer - 1'b1;
        end
      end

      if (!run_enable) begin

        // Return to idle
        state       <= IDLE;
        phase       <= 1'b0;
        retried     <= 1'b0;
        monitor_on  <= 1'b0;
        error_code  <= ERROR_NONE;
        pfd_release <= 1'b0;
        bias_en     <= 1'b0;
        hold        <= HOLD_MID;
        inj_en      <= 1'b0;
        div_en      <= 1'b0;
        band        <= '0;
        trim        <= TRIM_START;
        nsel        <= run_nsel;
        locked      <= 1'b0;

      end else if (monitor_on && monitor_timer == '0 && monitor_bad) begin

        // Restart the band search on a count mismatch
        // The divider is stopped for two cycles and started again through the end of the
        // bias wait, so a divider that lost its count is cleared before the first count.
        if (state == LOCKED) begin
          error_code   <= ERROR_UNLOCK;
          error_toggle <= ~error_toggle;
        end
        state       <= BIAS;
        timer       <= timer_t'(DIVIDER_LEAD + 1);
        retried     <= 1'b0;
        monitor_on  <= 1'b0;
        pfd_release <= 1'b0;
        hold        <= HOLD_MID;
        inj_en      <= 1'b0;
        div_en      <= 1'b0;
        band        <= '0;
        trim        <= TRIM_START;
        locked      <= 1'b0;

      end else begin
        case (state)

          IDLE: begin
            run_cycles <= {15'd0, run_enable};
            if (run_enable) begin
              nsel    <= run_nsel;
              state   <= BIAS;
              timer   <= timer_t'(BIAS_CYCLES - 1);
              bias_en <= 1'b1;
            end
          end

          // Start the divider before the bias wait ends, so the fb domain has left reset
          // before the first count.
          BIAS: begin
            if (timer == timer_t'(DIVIDER_LEAD)) div_en <= 1'b1;
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              state <= BAND;
              phase <= 1'b0;
              timer <= timer_t'(STEP_GAP - 1);
              index <= 3'd2;
              band  <= 3'b100;
            end
          end

          // Search the band one bit a step
          BAND: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (!phase) begin
              phase    <= 1'b1;
              timer    <= timer_t'(STEP_CYCLES - 1);
              snapshot <= fb_now;
            end else begin
              if (step_fast) fast_count <= delta;
              band  <= band_next;
              phase <= 1'b0;
              timer <= timer_t'(STEP_GAP - 1);
              if (index != 3'd0) index <= index - 3'd1;
              else               state <= NEIGHBOUR;
            end
          end

          // Count the result band once more and weigh it against its faster neighbour
          NEIGHBOUR: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (!phase) begin
              phase    <= 1'b1;
              timer    <= timer_t'(FINAL_CYCLES - 1);
              snapshot <= fb_now;
            end else begin
              phase    <= 1'b0;
              mid_miss <= (delta > count_t'(FINAL_CYCLES)) ? delta - count_t'(FINAL_CYCLES)
                                                           : count_t'(FINAL_CYCLES) - delta;
              if (delta > count_t'(FINAL_CYCLES) && band == 3'd0) begin
                state <= WINDOW;
                timer <= timer_t'(END_WAIT - 1);
                hold  <= HOLD_SLOW;
              end else if (delta < count_t'(FINAL_CYCLES) && band == 3'd7) begin
                state <= WINDOW;
                timer <= timer_t'(END_WAIT - 1);
                hold  <= HOLD_FAST;
              end else begin
                if (delta < count_t'(FINAL_CYCLES) && neighbour_closer) band <= band + 3'd1;
                state  <= CLOSE;
                timer  <= timer_t'(1);
                div_en <= 1'b0;
              end
            end
          end

          // Count once more with vctrl held at the window end
          WINDOW: begin
            if (!phase) begin
              if (timer != '0) begin
                timer <= timer - 1'b1;
              end else begin
                phase    <= 1'b1;
                timer    <= timer_t'(END_CYCLES - 1);
                snapshot <= fb_now;
              end
            end else if (window_reached && (first_look || timer == '0)) begin
              phase  <= 1'b0;
              state  <= CLOSE;
              div_en <= 1'b0;
              if (end_nearer) begin
                timer <= timer_t'(1);
              end else begin
                hold  <= HOLD_MID;
                timer <= timer_t'(END_WAIT - 1);
              end
            end else if (window_missed && (first_look || timer == '0)) begin
              phase        <= 1'b0;
              state        <= HALT;
              error_code   <= ERROR_RANGE;
              error_toggle <= ~error_toggle;
              hold         <= HOLD_MID;
              div_en       <= 1'b0;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // Restart the divider on a reference edge and close the loop
          // pfd_rst is released on the falling edge after the next reference edge, so the
          // reference edge that restarted the divider never reaches an armed PFD.
          CLOSE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (!phase) begin
              phase  <= 1'b1;
              div_en <= 1'b1;
              inj_en <= 1'b1;
              hold   <= HOLD_RUN;
            end else begin
              phase       <= 1'b0;
              pfd_release <= 1'b1;
              state       <= SETTLE;
              timer       <= timer_t'(SETTLE_LIMIT - 1);
              retried     <= 1'b0;
            end
          end

          // Let the loop settle at the starting trim
          SETTLE: begin
            if (!monitor_on) begin
              monitor_on       <= 1'b1;
              monitor_timer    <= timer_t'(MONITOR_CYCLES - 1);
              monitor_snapshot <= fb_now;
            end
            if (!settled) begin
              timer <= timer - 1'b1;
            end else begin
              state <= TRIM;
              phase <= 1'b0;
              index <= 3'd6;
              trim  <= TRIM_START;
              timer <= trim_wait(3'd6);
            end
          end

          // Search the trim one bit a read
          TRIM: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
              if (phase) early_sum <= early_total;
            end else if (!phase) begin
              phase     <= 1'b1;
              timer     <= timer_t'(AVERAGE - 1);
              early_sum <= '0;
            end else begin
              phase <= 1'b0;
              if (index != 3'd0) begin
                index <= index - 3'd1;
                trim  <= trim_next;
                timer <= trim_wait(index - 3'd1);
              end else begin
                state       <= CHECK;
                check       <= CHECK_UPPER;
                lower       <= (trim_kept == 7'd127) ? 7'd126 : trim_kept;
                lower_late  <= 1'b0;
                trim        <= (trim_kept == 7'd127) ? 7'd127 : trim_kept + 7'd1;
                timer       <= timer_t'(CHECK_WAIT - 1);
              end
            end
          end

          // Confirm that the decision changes sign between two adjacent codes
          CHECK: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
              if (phase) early_sum <= early_total;
            end else if (!phase) begin
              phase     <= 1'b1;
              timer     <= timer_t'(AVERAGE - 1);
              early_sum <= '0;
            end else begin
              phase <= 1'b0;
              timer <= timer_t'(CHECK_WAIT - 1);
              case (check)

                CHECK_UPPER: begin
                  if (read_late && lower == 7'd126) begin
                    check <= CHECK_BOTTOM;
                    trim  <= 7'd0;
                    timer <= timer_t'(JUMP_WAIT - 1);
                  end else if (read_late) begin
                    lower      <= lower + 7'd1;
                    lower_late <= 1'b1;
                    trim       <= lower + 7'd2;
                  end else if (lower_late) begin
                    state <= LOCKED;
                    trim  <= lower;
                  end else begin
                    check <= CHECK_LOWER;
                    trim  <= lower;
                  end
                end

                CHECK_LOWER: begin
                  if (!read_early) begin
                    state <= LOCKED;
                  end else if (lower == 7'd0) begin
                    check <= CHECK_TOP;
                    trim  <= 7'd127;
                    timer <= timer_t'(JUMP_WAIT - 1);
                  end else begin
                    lower <= lower - 7'd1;
                    trim  <= lower - 7'd1;
                  end
                end

                // Read the far end before giving up on the trim
                CHECK_BOTTOM,
                CHECK_TOP: begin
                  if (!retried && (check == CHECK_BOTTOM ? read_early : read_late)) begin
                    retried <= 1'b1;
                    state   <= TRIM;
                    index   <= 3'd6;
                    trim    <= TRIM_START;
                    timer   <= timer_t'(JUMP_WAIT - 1);
                  end else begin
                    state        <= HALT;
                    error_code   <= ERROR_TRIM;
                    error_toggle <= ~error_toggle;
                    hold         <= HOLD_MID;
                    inj_en       <= 1'b0;
                    div_en       <= 1'b0;
                    pfd_release  <= 1'b0;
                    monitor_on   <= 1'b0;
                  end
                end

              endcase
            end
          end

          HALT: ;

          default: ;

        endcase

        // Raise locked
        if (lock_found) begin
          locked       <= 1'b1;
          lock_cycles  <= run_cycles;
          lock_toggle  <= ~lock_toggle;
          error_code   <= ERROR_NONE;
        end
      end
    end
  end

  // Release the PFD on the falling edge
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) pfd_rst <= 1'b1;
    else            pfd_rst <= ~pfd_release;

  // Send the status to the host side
  logic [STATUS_BITS-1:0] status_ref, status_host;

  assign status_ref = {lock_toggle, error_toggle, locked, error_code, state, band, trim,
                       lock_cycles};

  mdll_handshake #(
    .WIDTH(STATUS_BITS),
    .RESET({3'b000, ERROR_NONE, IDLE, 3'd0, TRIM_START, 16'd0})
  ) u_status_crossing (
    .src_clk(ref_clk), .src_rst_n(ref_rst_n), .src_data(status_ref),
    .dst_clk(pclk), .dst_rst_n(pclk_rst_n), .dst_clear(ref_lost),
    .dst_data(status_host)
  );

  // pclk domain

  // Watch the divided reference
  localparam int LOSS_BITS = $clog2(LOSS_CYCLES) + 1;

  logic                 tick_sync, tick_last;
  logic [LOSS_BITS-1:0] quiet_cycles;

  mdll_sync u_tick_sync (
    .clk(pclk), .rst_n(pclk_rst_n), .d(ref_divider[REF_DIV_BIT]), .q(tick_sync)
  );

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      tick_last    <= 1'b0;
      quiet_cycles <= '0;
      ref_lost     <= 1'b0;
    end else begin
      tick_last <= tick_sync;
      if (tick_sync != tick_last) begin
        quiet_cycles <= '0;
        ref_lost     <= 1'b0;
      end else if (quiet_cycles == LOSS_BITS'(LOSS_CYCLES - 1)) begin
        ref_lost <= 1'b1;
      end else begin
        quiet_cycles <= quiet_cycles + 1'b1;
      end
    end

  // Unpack the status
  logic        host_lock_toggle, host_error_toggle, host_locked;
  logic [2:0]  host_error, host_band;
  logic [3:0]  host_state;
  logic [6:0]  host_trim;
  logic [15:0] host_lock_cycles;
  logic [2:0]  shown_error;

  assign {host_lock_toggle, host_error_toggle, host_locked, host_error, host_state, host_band,
          host_trim, host_lock_cycles} = status_host;

  assign shown_error = ref_lost ? ERROR_REF : host_error;

  // Registers
  logic [1:0] events_q, events_set, events_next, irq_enables;
  logic       lock_toggle_last, error_toggle_last, ref_lost_last;
  logic       access, known, write_ctrl, write_events;

  assign access       = psel && penable;
  assign known        = paddr[1:0] == 2'b00 && paddr[4:2] <= 3'd4;
  assign write_ctrl   = access && pwrite && paddr == 5'h00;
  assign write_events = access && pwrite && paddr == 5'h0C;

  assign events_set[0] = !ref_lost && host_lock_toggle != lock_toggle_last;
  assign events_set[1] = (!ref_lost && host_error_toggle != error_toggle_last) ||
                         (ref_lost && !ref_lost_last);

  assign events_next = (events_q & ~(write_events ? pwdata[1:0] : 2'b00)) | events_set;
  assign irq_enables = write_ctrl ? pwdata[4:3] : ctrl_q[4:3];

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      ctrl_q            <= '0;
      events_q          <= '0;
      lock_toggle_last  <= 1'b0;
      error_toggle_last <= 1'b0;
      ref_lost_last     <= 1'b0;
      irq               <= 1'b0;
    end else begin
      lock_toggle_last  <= host_lock_toggle;
      error_toggle_last <= host_error_toggle;
      ref_lost_last     <= ref_lost;
      if (write_ctrl) ctrl_q <= pwdata[4:0];
      events_q <= events_next;
      irq      <= |(events_next & irq_enables);
    end

  // Read back
  always_comb begin
    prdata = '0;
    case (paddr)
      5'h00:   prdata = {11'd0, ctrl_q};
      5'h04:   prdata = {7'd0, ref_lost ? IDLE : host_state, ref_lost, shown_error,
                         host_locked && !ref_lost};
      5'h08:   prdata = {6'd0, host_trim, host_band};
      5'h0C:   prdata = {14'd0, events_q};
      5'h10:   prdata = host_lock_cycles;
      default: prdata = '0;
    endcase
  end

  assign pready  = 1'b1;
  assign pslverr = access && !known;

  // Upper write bits are not used by any register
  logic unused_write_bits;
  assign unused_write_bits = ^pwdata[15:5];

endmodule
