* Current-steering charge pump with trimmed up current
.subckt charge_pump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 out vdd vss

* set the down current
* A weak-inversion source with its gate at a fixed share of vdd sets the reference. Its current
* rises about 2.5 times at the hot ss corner and falls by about a tenth at the cold ff corner,
* which offsets the larger filter capacitors and the lower ring gain of ss. The generator has no
* zero-current state, so no start-up path is needed.
Nbias vbp vbp vdd vdd pmos_lvt l=40n nfin=4 $ mirror reference, 1/4 of the down source
Ngen vgen tapgen vdd vdd pmos_lvt l=40n nfin=52 $ weak inversion at 0.26 vdd, about 2.5 uA at tt
Ngen_d vgen vgen vss vss nmos_lvt l=40n nfin=8 $ mirror diode, weak inversion
Ngen_m vbp vgen vss vss nmos_lvt l=40n nfin=24 $ 3x the generator into the reference

* decode the hold code
Nrun_p1 run_s hold0 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Nrun_p2 run hold1 run_s vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Nrun_n1 run hold0 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nrun_n2 run hold1 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nrunb_n run_b run vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nrunb_p run_b run vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Nh0b_n hold0_b hold0 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nh0b_p hold0_b hold0 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Nh1b_n hold1_b hold1 vss vss nmos_lvt l=20n nfin=1 $ static logic, minimum
Nh1b_p hold1_b hold1 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum

* gate the sources off while vctrl is held
Ngdn_tn gdn run vbp vss nmos_lvt l=20n nfin=1 $ passes a DC bias only
Ngdn_tp gdn run_b vbp vdd pmos_lvt l=20n nfin=1 $ passes a DC bias only
Ngdn_off gdn run vdd vdd pmos_lvt l=20n nfin=1 $ parks the down source off
Ngup_tn gup run vgn vss nmos_lvt l=20n nfin=1 $ passes a DC bias only
Ngup_tp gup run_b vgn vdd pmos_lvt l=20n nfin=1 $ passes a DC bias only
Ngup_off gup run_b vss vss nmos_lvt l=20n nfin=1 $ parks the up source off

* down source, steered into out or the dummy node
Ndn_src dn_src gdn vdd vdd pmos_lvt l=40n nfin=16 $ 4x the reference
Ndn_out out dn_b dn_src vdd pmos_lvt l=20n nfin=12 $ switch, about 30 mV drop
Ndn_dum dummy dn dn_src vdd pmos_lvt l=20n nfin=12 $ copy of the out switch

* up source segments, 168 fins per Idn
* One fin is the trim step (0.6%), so the sources run deep in weak inversion.
Nup_base up_s7 gup vss vss nmos_rvt l=20n nfin=118 $ 0.70 x Idn
Nup_s0 up_s0 gup vss vss nmos_rvt l=20n nfin=1 $ trim weight 1
Nup_s1 up_s1 gup vss vss nmos_rvt l=20n nfin=2 $ trim weight 2
Nup_s2 up_s2 gup vss vss nmos_rvt l=20n nfin=4 $ trim weight 4
Nup_s3 up_s3 gup vss vss nmos_rvt l=20n nfin=8 $ trim weight 8
Nup_s4 up_s4 gup vss vss nmos_rvt l=20n nfin=16 $ trim weight 16
Nup_s5 up_s5 gup vss vss nmos_rvt l=20n nfin=32 $ trim weight 32
Nup_s6 up_s6 gup vss vss nmos_rvt l=20n nfin=64 $ trim weight 64

* trim switches, one fin per eight source fins
Nup_w7 up_src vdd up_s7 vss nmos_lvt l=20n nfin=15 $ base segment, always on
Nup_w0 up_src trim0 up_s0 vss nmos_lvt l=20n nfin=1 $ minimum
Nup_w1 up_src trim1 up_s1 vss nmos_lvt l=20n nfin=1 $ minimum
Nup_w2 up_src trim2 up_s2 vss nmos_lvt l=20n nfin=1 $ minimum
Nup_w3 up_src trim3 up_s3 vss nmos_lvt l=20n nfin=1 $ one per eight source fins
Nup_w4 up_src trim4 up_s4 vss nmos_lvt l=20n nfin=2 $ one per eight source fins
Nup_w5 up_src trim5 up_s5 vss nmos_lvt l=20n nfin=4 $ one per eight source fins
Nup_w6 up_src trim6 up_s6 vss nmos_lvt l=20n nfin=8 $ one per eight source fins

* up steering
Nup_out out up up_src vss nmos_lvt l=20n nfin=12 $ switch, about 15 mV drop at the top code
Nup_dum dummy up_b up_src vss nmos_lvt l=20n nfin=12 $ copy of the out switch

* replica branch at Idn/2
Nrp_src rp_src vbp vdd vdd pmos_lvt l=40n nfin=8 $ half the down source
Nrp_sw replica vss rp_src vdd pmos_lvt l=20n nfin=6 $ half the down switch
Nrn_sw replica vdd rn_mid vss nmos_lvt l=20n nfin=6 $ half the up switch
Nrn_w rn_mid vdd rn_src vss nmos_lvt l=20n nfin=11 $ trim switch density of the base
Nrn_src rn_src vgn vss vss nmos_rvt l=20n nfin=84 $ 168 fins per Idn, halved

* servo amplifier, forces the replica node to vctrl
Nsv_tail sv_tail vbp vdd vdd pmos_lvt l=100n nfin=2 $ long tail, low gm for a slow loop
Nsv_in sv_a replica sv_tail vdd pmos_slvt l=40n nfin=2 $ input pair, headroom at vctrl
Nsv_fb vgn out sv_tail vdd pmos_slvt l=40n nfin=2 $ input pair, headroom at vctrl
Nsv_ld sv_a sv_a vss vss nmos_lvt l=40n nfin=1 $ mirror load
Nsv_lo vgn sv_a vss vss nmos_lvt l=40n nfin=1 $ mirror load
Csv vgn vss {2p*cap_scale}

* dummy node buffer at vctrl
Nbf_tail bf_tail vbp vdd vdd pmos_lvt l=40n nfin=20 $ sinks the whole down current
Nbf_in bf_a out bf_tail vdd pmos_slvt l=20n nfin=6 $ input pair, headroom at vctrl
Nbf_fb dummy dummy bf_tail vdd pmos_slvt l=20n nfin=6 $ input pair, headroom at vctrl
Nbf_ld bf_a bf_a vss vss nmos_lvt l=20n nfin=3 $ mirror load
Nbf_lo dummy bf_a vss vss nmos_lvt l=20n nfin=3 $ mirror load
Cdummy dummy vss {200f*cap_scale}

* hold and clamp levels
* The ladder divides vdd, while the band plan holds at vdd-0.36 and vdd-0.44 V. The slow tap is
* therefore placed at vdd-0.36 V at the highest supply (0.735 V) and the fast tap at vdd-0.44 V at
* the nominal one, so band 0 still reaches 3.0 GHz at the ff corner and band 7 keeps its margin
* at 0.665 V. At 0.7 V the taps sit at vdd-0.317, -0.343, -0.40, -0.44 and -0.466 V, about 60 uA,
* and tapgen at vdd-0.182 V biases the current generator.
* Each clamp tap sits 26 mV (at 0.7 V) outside its hold tap, inside the 30 mV limit.
Rtapgen vdd tapgen {3.033k*res_scale}
Rtap_cs tapgen tap_clamp_slow {2.248k*res_scale}
Rtap_hs tap_clamp_slow tap_slow {0.433k*res_scale}
Rtap_mid tap_slow tap_mid {0.953k*res_scale}
Rtap_hf tap_mid tap_fast {0.667k*res_scale}
Rtap_cf tap_fast tap_clamp_fast {0.433k*res_scale}
Rtap00 tap_clamp_fast vss {3.9k*res_scale}

* select the hold level
Nse_fn end_level hold0 tap_fast vss nmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nse_fp end_level hold0_b tap_fast vdd pmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nse_sn end_level hold0_b tap_slow vss nmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nse_sp end_level hold0 tap_slow vdd pmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nsl_en hold_level hold1 end_level vss nmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nsl_ep hold_level hold1_b end_level vdd pmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nsl_mn hold_level hold1_b tap_mid vss nmos_lvt l=20n nfin=8 $ tap mux, small against the ladder
Nsl_mp hold_level hold1 tap_mid vdd pmos_lvt l=20n nfin=8 $ tap mux, small against the ladder

* hold switch onto vctrl
Nhold_n out run_b hold_level vss nmos_lvt l=20n nfin=8 $ settles within 100 ns on the filter
Nhold_p out run hold_level vdd pmos_lvt l=20n nfin=8 $ settles within 100 ns on the filter

* fast-end clamp, sources current when vctrl falls below tap_clamp_fast
* An NMOS pair lets the follower gate swing to vdd, so the follower can source the largest up current.
Nbn_ref vbn vbp vdd vdd pmos_lvt l=100n nfin=2 $ bias only
Nbn vbn vbn vss vss nmos_lvt l=100n nfin=1 $ bias only
Ncl_tail cl_tail vbn vss vss nmos_lvt l=100n nfin=1 $ bias only
Ncl_in cl_a tap_clamp_fast cl_tail vss nmos_slvt l=40n nfin=2 $ input pair, low threshold for the tail
Ncl_fb cl_gate out cl_tail vss nmos_slvt l=40n nfin=2 $ input pair, low threshold for the tail
Ncl_ld cl_a cl_a vdd vdd pmos_lvt l=40n nfin=1 $ mirror load
Ncl_lo cl_gate cl_a vdd vdd pmos_lvt l=40n nfin=1 $ mirror load
Ncl_src vdd cl_gate out vss nmos_slvt l=20n nfin=8 $ follower, sources the largest up current against body effect

* slow-end clamp, sinks current when vctrl rises above tap_clamp_slow
Nch_tail ch_tail vbp vdd vdd pmos_lvt l=100n nfin=2 $ bias only
Nch_in ch_a out ch_tail vdd pmos_slvt l=40n nfin=2 $ input pair, headroom at vctrl
Nch_fb ch_gate tap_clamp_slow ch_tail vdd pmos_slvt l=40n nfin=2 $ input pair, headroom at vctrl
Nch_ld ch_a ch_a vss vss nmos_lvt l=40n nfin=1 $ mirror load
Nch_lo ch_gate ch_a vss vss nmos_lvt l=40n nfin=1 $ mirror load
Nch_snk out ch_gate vss vss nmos_rvt l=20n nfin=12 $ sinks the down current of ss from a low gate, low leakage

* wire load
Cwvbp vbp vss {wire_cap}
Cwvgen vgen vss {wire_cap}
Cwtapgen tapgen vss {wire_cap}
Cwrun run vss {wire_cap}
Cwrun_s run_s vss {wire_cap}
Cwrun_b run_b vss {wire_cap}
Cwhold0_b hold0_b vss {wire_cap}
Cwhold1_b hold1_b vss {wire_cap}
Cwgdn gdn vss {wire_cap}
Cwgup gup vss {wire_cap}
Cwvgn vgn vss {wire_cap}
Cwdn_src dn_src vss {wire_cap}
Cwdummy dummy vss {wire_cap}
Cwout out vss {wire_cap}
Cwup_s0 up_s0 vss {wire_cap}
Cwup_s1 up_s1 vss {wire_cap}
Cwup_s2 up_s2 vss {wire_cap}
Cwup_s3 up_s3 vss {wire_cap}
Cwup_s4 up_s4 vss {wire_cap}
Cwup_s5 up_s5 vss {wire_cap}
Cwup_s6 up_s6 vss {wire_cap}
Cwup_s7 up_s7 vss {wire_cap}
Cwup_src up_src vss {wire_cap}
Cwrp_src rp_src vss {wire_cap}
Cwreplica replica vss {wire_cap}
Cwrn_mid rn_mid vss {wire_cap}
Cwrn_src rn_src vss {wire_cap}
Cwsv_tail sv_tail vss {wire_cap}
Cwsv_a sv_a vss {wire_cap}
Cwbf_tail bf_tail vss {wire_cap}
Cwbf_a bf_a vss {wire_cap}
Cwtap_clamp_slow tap_clamp_slow vss {wire_cap}
Cwtap_slow tap_slow vss {wire_cap}
Cwtap_mid tap_mid vss {wire_cap}
Cwtap_fast tap_fast vss {wire_cap}
Cwtap_clamp_fast tap_clamp_fast vss {wire_cap}
Cwend_level end_level vss {wire_cap}
Cwhold_level hold_level vss {wire_cap}
Cwvbn vbn vss {wire_cap}
Cwcl_tail cl_tail vss {wire_cap}
Cwcl_a cl_a vss {wire_cap}
Cwcl_gate cl_gate vss {wire_cap}
Cwch_tail ch_tail vss {wire_cap}
Cwch_a ch_a vss {wire_cap}
Cwch_gate ch_gate vss {wire_cap}
.ends
