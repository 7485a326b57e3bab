`timescale 1ps/1fs
// Bring-up harness around the loop model

module bringup_tb;
  import mdll_params::*;

  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr, ref_clk, pclk, locked, irq;

  mdll_loop u_loop (.*);

  // Reset and parameter set
  bit ready = 1'b0;

  initial begin
    string path;
    int    seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "bringup_tb: +params=FILE is required");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed_streams(seed);
    load(path);
    loaded = 1'b1;
    $display("bringup_tb: corner %s from %s", corner, path);
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    repeat (4) @(posedge pclk);
    ready = 1'b1;
  end

  // APB master for the C side
  // Exported tasks cannot wait on a clock in this simulator, so C starts a transfer with an
  // exported function, and the C++ main runs the simulation until this process reports it done.
  typedef enum logic [1:0] {BUS_IDLE, BUS_SETUP, BUS_ACCESS} bus_phase_t;

  bus_phase_t  phase = BUS_IDLE;
  bit          requested = 1'b0, finished = 1'b0;
  bit          request_write = 1'b0, response_error = 1'b0;
  logic [4:0]  request_address = '0;
  logic [15:0] request_data = '0, response_data = '0;
  longint      pclk_count = 0;

  always @(posedge pclk) begin
    pclk_count++;
    case (phase)
      BUS_IDLE: if (requested) begin
        requested = 1'b0;
        psel    <= 1'b1;
        pwrite  <= request_write;
        paddr   <= request_address;
        pwdata  <= request_data;
        phase   <= BUS_SETUP;
      end
      BUS_SETUP: begin
        penable <= 1'b1;
        phase   <= BUS_ACCESS;
      end
      BUS_ACCESS: begin
        response_data  = prdata;
        response_error = pslverr;
        finished       = 1'b1;
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
        phase   <= BUS_IDLE;
      end
      default: phase <= BUS_IDLE;
    endcase
  end

  // Count ring edges over windows of reference cycles
  // A window edge and a ring edge can fall in the same time step, so a count may be one off.
  localparam int WINDOW_CYCLES = 64;

  int ring_edges = 0, window_edges = -1, window_cycles = 0;

  always @(posedge u_loop.ring_clk) ring_edges++;

  always @(posedge ref_clk) begin
    window_cycles++;
    if (window_cycles == WINDOW_CYCLES) begin
      window_edges  = ring_edges;
      ring_edges    = 0;
      window_cycles = 0;
    end
  end

  // Functions the C side calls
  export "DPI-C" function harness_ready;
  export "DPI-C" function apb_start;
  export "DPI-C" function apb_finished;
  export "DPI-C" function pclk_cycles;
  export "DPI-C" function time_ns;
  export "DPI-C" function stop_reference;
  export "DPI-C" function pins_locked;
  export "DPI-C" function pins_band;
  export "DPI-C" function pins_trim;
  export "DPI-C" function pins_hold;
  export "DPI-C" function pins_injection;
  export "DPI-C" function ring_window_edges;
  export "DPI-C" function ring_window_cycles;

  function int harness_ready();
    return int'(ready);
  endfunction

  function int apb_start(input int write, input int address, input int data);
    if (!ready || requested || phase != BUS_IDLE || address < 0 || address > 31) return 1;
    request_write   = write != 0;
    request_address = 5'(address);
    request_data    = 16'(data);
    finished        = 1'b0;
    requested       = 1'b1;
    return 0;
  endfunction

  function int apb_finished(output int data, output int error);
    data  = int'(response_data);
    error = int'(response_error);
    return int'(finished);
  endfunction

  function longint pclk_cycles();
    return pclk_count;
  endfunction

  function real time_ns();
    return seconds() * 1e9;
  endfunction

  function void stop_reference(input real delay_ns, input real length_ns);
    ref_stop_from_s  = seconds() + delay_ns * 1e-9;
    ref_stop_until_s = ref_stop_from_s + length_ns * 1e-9;
  endfunction

  function int pins_locked();
    return int'(locked);
  endfunction

  function int pins_band();
    return int'(u_loop.ctrl_band);
  endfunction

  function int pins_trim();
    return int'(u_loop.ctrl_trim);
  endfunction

  function int pins_hold();
    return int'(u_loop.ctrl_hold);
  endfunction

  function int pins_injection();
    return int'(u_loop.ctrl_inj_en);
  endfunction

  function int ring_window_edges();
    return window_edges;
  endfunction

  function int ring_window_cycles();
    return WINDOW_CYCLES;
  endfunction

endmodule
