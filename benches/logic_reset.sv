// Reset test of mdll_ctrl
`timescale 1ns/1ps

module logic_reset;

  logic        ref_clk = 1'b0, pclk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = 5'd0;
  logic [15:0] pwdata = 16'd0;
  logic        early = 1'b0;

  logic [15:0] prdata;
  logic        pready, pslverr;
  logic        bias_en, inj_en, div_en, pfd_rst, locked, irq;
  logic [1:0]  hold, nsel;
  logic [2:0]  band;
  logic [6:0]  trim;

  mdll_ctrl dut (.*);

  // Run the three clocks at unrelated rates
  always #2.0  ref_clk = ~ref_clk;
  always #5.0  pclk    = ~pclk;
  always #2.35 fb_clk  = ~fb_clk;

  // Output bits seen unknown at any check
  logic [15:0] bad_prdata;
  logic        bad_pready, bad_pslverr, bad_bias_en, bad_inj_en, bad_div_en, bad_pfd_rst;
  logic        bad_locked, bad_irq;
  logic [1:0]  bad_hold, bad_nsel;
  logic [2:0]  bad_band;
  logic [6:0]  bad_trim;

  // Check one output and remember its unknown bits
  task automatic check_output(input string stage, input string name, input logic [15:0] value,
                              input int width, inout logic [15:0] bad);
    logic [15:0] unknown;
    for (int i = 0; i < width; i++) unknown[i] = $isunknown(value[i]);
    for (int i = width; i < 16; i++) unknown[i] = 1'b0;
    bad = bad | unknown;
    if (unknown == 16'd0)
      $display("check %-14s %-11s = 0x%h known", stage, name, value);
    else
      $display("check %-14s %-11s = %b UNKNOWN", stage, name, value);
  endtask

  // Check every output, prdata and pslverr at every address
  task automatic check_all(input string stage);
    logic [15:0] wide;
    for (int a = 0; a < 32; a++) begin
      paddr   = 5'(a);
      psel    = 1'b1;
      penable = 1'b1;
      #0.1;
      wide = bad_prdata;
      check_output(stage, $sformatf("prdata@%02h", 5'(a)), prdata, 16, wide);
      bad_prdata = wide;
      wide = {15'd0, bad_pslverr};
      check_output(stage, $sformatf("pslverr@%02h", 5'(a)), {15'd0, pslverr}, 1, wide);
      bad_pslverr = wide[0];
    end
    psel    = 1'b0;
    penable = 1'b0;
    paddr   = 5'd0;
    #0.1;

    wide = {15'd0, bad_pready};  check_output(stage, "pready",  {15'd0, pready},  1, wide); bad_pready  = wide[0];
    wide = {15'd0, bad_bias_en}; check_output(stage, "bias_en", {15'd0, bias_en}, 1, wide); bad_bias_en = wide[0];
    wide = {14'd0, bad_hold};    check_output(stage, "hold",    {14'd0, hold},    2, wide); bad_hold    = wide[1:0];
    wide = {15'd0, bad_inj_en};  check_output(stage, "inj_en",  {15'd0, inj_en},  1, wide); bad_inj_en  = wide[0];
    wide = {15'd0, bad_div_en};  check_output(stage, "div_en",  {15'd0, div_en},  1, wide); bad_div_en  = wide[0];
    wide = {15'd0, bad_pfd_rst}; check_output(stage, "pfd_rst", {15'd0, pfd_rst}, 1, wide); bad_pfd_rst = wide[0];
    wide = {13'd0, bad_band};    check_output(stage, "band",    {13'd0, band},    3, wide); bad_band    = wide[2:0];
    wide = {9'd0, bad_trim};     check_output(stage, "trim",    {9'd0, trim},     7, wide); bad_trim    = wide[6:0];
    wide = {14'd0, bad_nsel};    check_output(stage, "nsel",    {14'd0, nsel},    2, wide); bad_nsel    = wide[1:0];
    wide = {15'd0, bad_locked};  check_output(stage, "locked",  {15'd0, locked},  1, wide); bad_locked  = wide[0];
    wide = {15'd0, bad_irq};     check_output(stage, "irq",     {15'd0, irq},     1, wide); bad_irq     = wide[0];
  endtask

  // Name every unknown bit and count them
  task automatic report_bits(input string name, input logic [15:0] bad, input int width,
                             inout int count);
    for (int i = 0; i < width; i++)
      if (bad[i]) begin
        count++;
        if (width == 1) $display("unknown output: %s", name);
        else            $display("unknown output: %s[%0d]", name, i);
      end
  endtask

  int unknown_outputs;

  initial begin
    {bad_prdata, bad_pready, bad_pslverr, bad_bias_en, bad_inj_en, bad_div_en, bad_pfd_rst} = '0;
    {bad_locked, bad_irq, bad_hold, bad_nsel, bad_band, bad_trim} = '0;

    // Hold reset over several cycles of every clock
    $display("reset: rst_n held low with every input driven");
    #97;
    check_all("in reset");

    // Release and let every domain run a few cycles
    rst_n = 1'b1;
    $display("reset: rst_n released");
    repeat (8) @(posedge pclk);
    repeat (8) @(posedge ref_clk);
    repeat (8) @(posedge fb_clk);
    #1;
    check_all("after release");

    // Count the unknown bits
    unknown_outputs = 0;
    report_bits("prdata",  bad_prdata,           16, unknown_outputs);
    report_bits("pready",  {15'd0, bad_pready},   1, unknown_outputs);
    report_bits("pslverr", {15'd0, bad_pslverr}, 1, unknown_outputs);
    report_bits("bias_en", {15'd0, bad_bias_en}, 1, unknown_outputs);
    report_bits("hold",    {14'd0, bad_hold},    2, unknown_outputs);
    report_bits("inj_en",  {15'd0, bad_inj_en},  1, unknown_outputs);
    report_bits("div_en",  {15'd0, bad_div_en},  1, unknown_outputs);
    report_bits("pfd_rst", {15'd0, bad_pfd_rst}, 1, unknown_outputs);
    report_bits("band",    {13'd0, bad_band},    3, unknown_outputs);
    report_bits("trim",    {9'd0, bad_trim},     7, unknown_outputs);
    report_bits("nsel",    {14'd0, bad_nsel},    2, unknown_outputs);
    report_bits("locked",  {15'd0, bad_locked},  1, unknown_outputs);
    report_bits("irq",     {15'd0, bad_irq},     1, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
