* Injection mux stage
.subckt mux_stage in_p in_n ref_p ref_n sel sel_b out_p out_n vctrl vbn band0 band1 band2 vdd vss

* ring pair
Nring_p out_n in_p ring_src vss nmos_slvt l=120n nfin=96 $ as the delay_stage pair
Nring_n out_p in_n ring_src vss nmos_slvt l=120n nfin=96 $ as the delay_stage pair

* reference pair
* Short and a third of the ring pair, because the reference swing steers it fully. Its light
* gate lets ref_buffer make a 40 ps edge, and its small gate-drain capacitance keeps the
* ring's ripple off ref_p and ref_n (150 ps and 70 mV peak to peak with the ring pair's size).
Nref_p out_n ref_p ref_src vss nmos_slvt l=20n nfin=32 $ fast, clean reference edge at the mux
Nref_n out_p ref_n ref_src vss nmos_slvt l=20n nfin=32 $ as Nref_p

* steer the tail current
Nsteer_ring ring_src sel_b tail vss nmos_slvt l=20n nfin=48 $ short and wide: under 20 ps switching
Nsteer_ref ref_src sel tail vss nmos_slvt l=20n nfin=48 $ as Nsteer_ring
* The ring pair keeps part of the tail through the window. Its pull toward the ring's own edge
* offsets the delay stages' memory of their last transition, which alone leaves kappa between
* -0.03 (band 7, fast end) and 0.36 (band 0, slow end) at tt.
Nsteer_keep ring_src vdd tail vss nmos_slvt l=20n nfin=4 $ each fin moves kappa by about -0.04

* base loads, always on
Nload_pd out_p out_p vdd vdd pmos_slvt l=175n nfin=24 $ sets the band 0 current
Nload_pc out_p vctrl vdd vdd pmos_slvt l=175n nfin=24 $ equal to the diode for a symmetric curve
Nload_nd out_n out_n vdd vdd pmos_slvt l=175n nfin=24 $ sets the band 0 current
Nload_nc out_n vctrl vdd vdd pmos_slvt l=175n nfin=24 $ equal to the diode for a symmetric curve

* base tail
Ntail tail vbn vss vss nmos_slvt l=60n nfin=96 $ four fins a load fin keep vbn low at the fast end

* A segment is switched at the sources of its loads, so the diode half needs
* no switch between its gate and drain. The replica carries the same switches.
* band0 segment, 1 unit
Nsw0_p seg0_p band0_b vdd vdd pmos_slvt l=20n nfin=6 $ twice the segment fins for a small drop
Nseg0_pd out_p out_p seg0_p vdd pmos_slvt l=175n nfin=3 $ binary weight
Nseg0_pc out_p vctrl seg0_p vdd pmos_slvt l=175n nfin=3 $ binary weight
Nsw0_n seg0_n band0_b vdd vdd pmos_slvt l=20n nfin=6 $ twice the segment fins for a small drop
Nseg0_nd out_n out_n seg0_n vdd pmos_slvt l=175n nfin=3 $ binary weight
Nseg0_nc out_n vctrl seg0_n vdd pmos_slvt l=175n nfin=3 $ binary weight
Ntail0 tail vbn tseg0 vss nmos_slvt l=60n nfin=12 $ four fins a load fin, as the base
Ntsw0 tseg0 band0 vss vss nmos_slvt l=20n nfin=12 $ as wide as its tail for a small drop

* band1 segment, 2 units
Nsw1_p seg1_p band1_b vdd vdd pmos_slvt l=20n nfin=12 $ twice the segment fins for a small drop
Nseg1_pd out_p out_p seg1_p vdd pmos_slvt l=175n nfin=6 $ binary weight
Nseg1_pc out_p vctrl seg1_p vdd pmos_slvt l=175n nfin=6 $ binary weight
Nsw1_n seg1_n band1_b vdd vdd pmos_slvt l=20n nfin=12 $ twice the segment fins for a small drop
Nseg1_nd out_n out_n seg1_n vdd pmos_slvt l=175n nfin=6 $ binary weight
Nseg1_nc out_n vctrl seg1_n vdd pmos_slvt l=175n nfin=6 $ binary weight
Ntail1 tail vbn tseg1 vss nmos_slvt l=60n nfin=24 $ four fins a load fin, as the base
Ntsw1 tseg1 band1 vss vss nmos_slvt l=20n nfin=24 $ as wide as its tail for a small drop

* band2 segment, 4 units
Nsw2_p seg2_p band2_b vdd vdd pmos_slvt l=20n nfin=24 $ twice the segment fins for a small drop
Nseg2_pd out_p out_p seg2_p vdd pmos_slvt l=175n nfin=12 $ binary weight
Nseg2_pc out_p vctrl seg2_p vdd pmos_slvt l=175n nfin=12 $ binary weight
Nsw2_n seg2_n band2_b vdd vdd pmos_slvt l=20n nfin=24 $ twice the segment fins for a small drop
Nseg2_nd out_n out_n seg2_n vdd pmos_slvt l=175n nfin=12 $ binary weight
Nseg2_nc out_n vctrl seg2_n vdd pmos_slvt l=175n nfin=12 $ binary weight
Ntail2 tail vbn tseg2 vss nmos_slvt l=60n nfin=48 $ four fins a load fin, as the base
Ntsw2 tseg2 band2 vss vss nmos_slvt l=20n nfin=48 $ as wide as its tail for a small drop

* band inverters
Ninv0_n band0_b band0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv0_p band0_b band0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_n band1_b band1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_p band1_b band1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_n band2_b band2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_p band2_b band2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size

* wire load
Cout_p out_p vss {wire_cap}
Cout_n out_n vss {wire_cap}
Ctail tail vss {wire_cap}
Cring_src ring_src vss {wire_cap}
Cref_src ref_src vss {wire_cap}
Cband0_b band0_b vss {wire_cap}
Cband1_b band1_b vss {wire_cap}
Cband2_b band2_b vss {wire_cap}
Cseg0_p seg0_p vss {wire_cap}
Cseg0_n seg0_n vss {wire_cap}
Cseg1_p seg1_p vss {wire_cap}
Cseg1_n seg1_n vss {wire_cap}
Cseg2_p seg2_p vss {wire_cap}
Cseg2_n seg2_n vss {wire_cap}
Ctseg0 tseg0 vss {wire_cap}
Ctseg1 tseg1 vss {wire_cap}
Ctseg2 tseg2 vss {wire_cap}
.ends mux_stage
