`timescale 1ps/1fs
// Injection mux and select window

module mdll_injection (
  input  logic ref_clk,
  input  real  ref_next_rise_s,
  input  logic window,
  input  real  own_edge_s,
  input  real  period_s,
  output logic inject,
  output real  error_s
);
  import mdll_params::*;

  real open_s, close_s, edge_s;

  initial begin
    inject  = 1'b0;
    error_s = 0.0;
  end

  // Take the reference edge within a quarter period of the ring's own edge
  // A reference already high when the window opens switches the mux at once, and one
  // that comes after the window leaves the edge where the ring pair returns.
  always @(window) begin
    open_s  = seconds();
    close_s = own_edge_s + period_s / 4.0;
    if (ref_clk)                       edge_s = open_s;
    else if (ref_next_rise_s < open_s) edge_s = open_s;
    else if (ref_next_rise_s > close_s) edge_s = close_s;
    else                               edge_s = ref_next_rise_s;
    #((edge_s - open_s) * 1e12);
    error_s = edge_s - own_edge_s;
    inject  = ~inject;
  end

endmodule
