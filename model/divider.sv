`timescale 1ps/1fs
// Divide-by-N counter

module mdll_divider (
  input  logic       clk,
  input  logic [1:0] nsel,
  input  logic       en,
  input  int         start_count,
  output logic       tc,
  output logic       fb
);
  int ratio, count;

  assign ratio = nsel == 2'b00 ? 12 : nsel == 2'b01 ? 14 : 16;

  initial begin
    count = 0;
    tc    = 1'b0;
    fb    = 1'b0;
  end

  // Restart while en is low
  always @(negedge en) begin
    count = 0;
    tc    = 1'b0;
    fb    = 1'b0;
  end

  // Start from the count that the ring's placement asks for
  // A placement of more than N ring periods, as a fast band gives at a closure near -T, wraps
  // into the counter's range, because a count past N would never reach the replaced edge.
  always @(posedge en) begin
    #0.0005;
    count = ((start_count % ratio) + ratio) % ratio;
    tc    = count == ratio - 1;
  end

  // Count ring edges; fb rises on the replaced edge and falls half a count later
  always @(posedge clk) if (en) begin
    count = count + 1;
    if (count == ratio) begin
      count = 0;
      fb    = 1'b1;
    end else if (count == ratio / 2) begin
      fb = 1'b0;
    end
    tc = count == ratio - 1;
  end

endmodule
