* Reference buffer
.subckt ref_buffer ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd vss

* split the reference into complementary edges
Nsa1_n ref_b ref_in vss vss nmos_lvt l=20n nfin=2 $ light load on the reference driver
Nsa1_p ref_b ref_in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the reference driver
Nsa2_n drive_p ref_b vss vss nmos_lvt l=20n nfin=4 $ drives the pair gates
Nsa2_p drive_p ref_b vdd vdd pmos_lvt l=20n nfin=4 $ drives the pair gates
Nsb1_n drive_pre ref_in vss vss nmos_lvt l=20n nfin=2 $ light load on the reference driver
Nsb1_p drive_pre ref_in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the reference driver
* An always-on pass gate stands in for the second inverter so both edges arrive together.
Nsb2_n drive_n vdd drive_pre vss nmos_lvt l=20n nfin=4 $ delay match
Nsb2_p drive_n vss drive_pre vdd pmos_lvt l=20n nfin=4 $ delay match

* ring-level stage, with delay_stage's loads and tail
Nin_p ref_n drive_p src vss nmos_slvt l=20n nfin=32 $ CMOS input steers it fully; a light gate gives a fast edge
Nin_n ref_p drive_n src vss nmos_slvt l=20n nfin=32 $ as Nin_p
Nsteer src vdd tail vss nmos_slvt l=20n nfin=48 $ as the mux steering device

* filter vctrl and vbn for the loads and tails
* The gate charge that each reference edge couples into the loads and tails goes into these
* capacitors instead of the loop filter and the ring's vbn, which the ring's common mode would
* carry on into vctrl. A lag of a few ns moves the reference path's delay by a negligible amount.
* A run that starts with uic must give vctrl_ref and vbn_ref their operating levels.
Rfilter vctrl vctrl_ref {10k*res_scale}
Cfilter vctrl_ref vdd {0.4p*cap_scale}
Rbias vbn vbn_ref {10k*res_scale}
Cbias vbn_ref vss {0.2p*cap_scale}

* base loads, always on
Nload_pd ref_p ref_p vdd vdd pmos_slvt l=175n nfin=24 $ sets the band 0 current
Nload_pc ref_p vctrl_ref vdd vdd pmos_slvt l=175n nfin=24 $ equal to the diode for a symmetric curve
Nload_nd ref_n ref_n vdd vdd pmos_slvt l=175n nfin=24 $ sets the band 0 current
Nload_nc ref_n vctrl_ref vdd vdd pmos_slvt l=175n nfin=24 $ equal to the diode for a symmetric curve

* base tail
Ntail tail vbn_ref vss vss nmos_slvt l=60n nfin=96 $ four fins a load fin keep vbn low at the fast end

* A segment is switched at the sources of its loads, so the diode half needs
* no switch between its gate and drain. The replica carries the same switches.
* band0 segment, 1 unit
Nsw0_p seg0_p band0_b vdd vdd pmos_slvt l=20n nfin=6 $ twice the segment fins for a small drop
Nseg0_pd ref_p ref_p seg0_p vdd pmos_slvt l=175n nfin=3 $ binary weight
Nseg0_pc ref_p vctrl_ref seg0_p vdd pmos_slvt l=175n nfin=3 $ binary weight
Nsw0_n seg0_n band0_b vdd vdd pmos_slvt l=20n nfin=6 $ twice the segment fins for a small drop
Nseg0_nd ref_n ref_n seg0_n vdd pmos_slvt l=175n nfin=3 $ binary weight
Nseg0_nc ref_n vctrl_ref seg0_n vdd pmos_slvt l=175n nfin=3 $ binary weight
Ntail0 tail vbn_ref tseg0 vss nmos_slvt l=60n nfin=12 $ four fins a load fin, as the base
Ntsw0 tseg0 band0 vss vss nmos_slvt l=20n nfin=12 $ as wide as its tail for a small drop

* band1 segment, 2 units
Nsw1_p seg1_p band1_b vdd vdd pmos_slvt l=20n nfin=12 $ twice the segment fins for a small drop
Nseg1_pd ref_p ref_p seg1_p vdd pmos_slvt l=175n nfin=6 $ binary weight
Nseg1_pc ref_p vctrl_ref seg1_p vdd pmos_slvt l=175n nfin=6 $ binary weight
Nsw1_n seg1_n band1_b vdd vdd pmos_slvt l=20n nfin=12 $ twice the segment fins for a small drop
Nseg1_nd ref_n ref_n seg1_n vdd pmos_slvt l=175n nfin=6 $ binary weight
Nseg1_nc ref_n vctrl_ref seg1_n vdd pmos_slvt l=175n nfin=6 $ binary weight
Ntail1 tail vbn_ref tseg1 vss nmos_slvt l=60n nfin=24 $ four fins a load fin, as the base
Ntsw1 tseg1 band1 vss vss nmos_slvt l=20n nfin=24 $ as wide as its tail for a small drop

* band2 segment, 4 units
Nsw2_p seg2_p band2_b vdd vdd pmos_slvt l=20n nfin=24 $ twice the segment fins for a small drop
Nseg2_pd ref_p ref_p seg2_p vdd pmos_slvt l=175n nfin=12 $ binary weight
Nseg2_pc ref_p vctrl_ref seg2_p vdd pmos_slvt l=175n nfin=12 $ binary weight
Nsw2_n seg2_n band2_b vdd vdd pmos_slvt l=20n nfin=24 $ twice the segment fins for a small drop
Nseg2_nd ref_n ref_n seg2_n vdd pmos_slvt l=175n nfin=12 $ binary weight
Nseg2_nc ref_n vctrl_ref seg2_n vdd pmos_slvt l=175n nfin=12 $ binary weight
Ntail2 tail vbn_ref tseg2 vss nmos_slvt l=60n nfin=48 $ four fins a load fin, as the base
Ntsw2 tseg2 band2 vss vss nmos_slvt l=20n nfin=48 $ as wide as its tail for a small drop

* band inverters
Ninv0_n band0_b band0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv0_p band0_b band0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_n band1_b band1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_p band1_b band1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_n band2_b band2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_p band2_b band2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size

* converter and fb path copy for the PFD
* The PFD sees the reference through the same converter and gates that bring the ring's
* replaced edge to fb, so lock puts the injected edge on the ring's own edge and the trim
* is left with mismatch alone. The converter also gives the reference pair the second
* converter load that stage 4 carries.
Xconv ref_p ref_n ref_clk vdd vss ring_to_cmos
Nck1p ref_ckb ref_clk vdd vdd pmos_lvt l=20n nfin=2 $ copy of the divider's clock input
Nck1n ref_ckb ref_clk vss vss nmos_lvt l=20n nfin=2 $ copy of the divider's clock input
Nck2p ref_ck ref_ckb vdd vdd pmos_lvt l=20n nfin=6 $ copy of the divider's clock driver, as load
Nck2n ref_ck ref_ckb vss vss nmos_lvt l=20n nfin=6 $ copy of the divider's clock driver, as load
Nl3 vss ref_ckb vss vss nmos_lvt l=20n nfin=1 $ gate load of the divider's tc latch
Nf1 ref_pf ref_ckb vdd vdd pmos_lvt l=20n nfin=2 $ copy of the fb NOR, clock input
Nf2 ref_fbr vss ref_pf vdd pmos_lvt l=20n nfin=2 $ copy of the fb NOR, enable held on
Nf3 ref_fbr ref_ckb vss vss nmos_lvt l=20n nfin=1 $ copy of the fb NOR
Nf4 ref_fbr vss vss vss nmos_lvt l=20n nfin=1 $ copy of the fb NOR, enable side held off
Nf5p ref_fbi ref_fbr vdd vdd pmos_lvt l=20n nfin=2 $ copy of the fb buffer
Nf5n ref_fbi ref_fbr vss vss nmos_lvt l=20n nfin=2 $ copy of the fb buffer
Nf6p ref_pfd ref_fbi vdd vdd pmos_lvt l=20n nfin=4 $ copy of the fb driver: PFD input
Nf6n ref_pfd ref_fbi vss vss nmos_lvt l=20n nfin=4 $ copy of the fb driver: PFD input

* wire load
Cref_b ref_b vss {wire_cap}
Cvctrl_ref vctrl_ref vss {wire_cap}
Cvbn_ref vbn_ref vss {wire_cap}
Cdrive_p drive_p vss {wire_cap}
Cdrive_pre drive_pre vss {wire_cap}
Cdrive_n drive_n vss {wire_cap}
Cref_pfd ref_pfd vss {wire_cap}
Cref_p ref_p vss {wire_cap}
Cref_n ref_n vss {wire_cap}
Csrc src vss {wire_cap}
Ctail tail vss {wire_cap}
Cref_clk ref_clk vss {wire_cap}
Cref_ckb ref_ckb vss {wire_cap}
Cref_ck ref_ck vss {wire_cap}
Cref_pf ref_pf vss {wire_cap}
Cref_fbr ref_fbr vss {wire_cap}
Cref_fbi ref_fbi vss {wire_cap}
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
.ends ref_buffer
