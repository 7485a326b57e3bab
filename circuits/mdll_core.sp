* cistern-edge MDLL core
* Every block's outputs carry their own wire load, so the nets here add none.

.subckt mdll_core ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd vss

* bias and reference path
Xbias vctrl vbn band0 band1 band2 bias_en vdd vss replica_bias
Xref ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd vss ref_buffer

* ring, stage 4 fed back crossed into the mux
Xmux s4n s4p ref_p ref_n sel sel_b s1p s1n vctrl vbn band0 band1 band2 vdd vss mux_stage
Xstage2 s1p s1n s2p s2n vctrl vbn band0 band1 band2 vdd vss delay_stage
Xstage3 s2p s2n s3p s3n vctrl vbn band0 band1 band2 vdd vss delay_stage
Xstage4 s3p s3n s4p s4n vctrl vbn band0 band1 band2 vdd vss delay_stage

* ring-rate logic
Xclk s4n s4p clk vdd vss ring_to_cmos
Xphase_a s1n s1p ph_a vdd vss ring_to_cmos
Xphase_b s1p s1n ph_b vdd vss ring_to_cmos
Xdiv clk nsel0 nsel1 div_en tc fb vdd vss divider
Xsel tc ph_a ph_b inj_en sel sel_b det_win vdd vss select_logic

* frequency loop
Xpfd ref_pfd fb pfd_rst up up_b dn dn_b vdd vss pfd
Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd vss charge_pump
Xfilter pump_out vctrl vdd vss loop_filter

* injection detector and output
Xdet ref_p ref_n s4n s4p det_win early vdd vss sampling_detector
Xout s2p s2n clk_out vdd vss output_buffer
.ends mdll_core
