# mdll_ctrl timing constraints (ps, fF)

# Load the helper that counts port budgets from the tree's mean arrival
source /opt/signoff/sdc.tcl

# Clocks
# fb_clk is timed at 1.4 ns, faster than the fastest band at the vctrl clamp at ff divided by
# 12 (design review R13). pclk is a 100 MHz host bus clock, inside the 62.5 to 375 MHz range that
# the reference-loss monitor allows.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fb_clk -period 1400 [get_ports fb_clk]
create_clock -name pclk -period 10000 [get_ports pclk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The three clocks share no phase, and every crossing goes through synchronisers or the Gray count
set_clock_groups -asynchronous -group ref_clk -group fb_clk -group pclk

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {ref_clk fb_clk pclk}]
set_load 4 [all_outputs]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# APB against pclk
# The host launches and captures on the same pclk edge and keeps 30% of the period for itself.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr irq}]
set host [at_mean_arrival pclk]
set_input_delay {*}$host -max 3000 $apb_inputs
set_input_delay {*}$host -min 0 $apb_inputs
set_output_delay {*}$host -max 3000 $apb_outputs
set_output_delay {*}$host -min 0 $apb_outputs

# Analog controls against ref_clk
# They must settle within 3 ns of the reference edge, 1 ns after a falling-edge launch for pfd_rst.
set controls [get_ports {bias_en hold[*] inj_en div_en pfd_rst band[*] trim[*] nsel[*] locked}]
set reference [at_mean_arrival ref_clk]
set_output_delay {*}$reference -max 1000 $controls
set_output_delay {*}$reference -min 0 $controls

# Asynchronous inputs
# The reset and the detector decision each enter through a two-flop synchroniser, so only a
# bound on their wire delay is kept, and no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports {rst_n early}]
set_false_path -hold -from [get_ports {rst_n early}]
