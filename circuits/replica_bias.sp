* Replica bias
.subckt replica_bias vctrl vbn band0 band1 band2 en vdd vss

* replica half stage, input held on
Nrep_in rep vdd rep_tail vss nmos_slvt l=120n nfin=32 $ one third of a stage, as every device here
Nrep_steer rep_tail vdd tail vss nmos_slvt l=20n nfin=16 $ copy of the mux steering device

* base loads, always on
Nrep_load_pd rep rep vdd vdd pmos_slvt l=175n nfin=8 $ sets the band 0 current
Nrep_load_pc rep vctrl vdd vdd pmos_slvt l=175n nfin=8 $ equal to the diode for a symmetric curve

* base tail
Nrep_tail tail vbn vss vss nmos_slvt l=60n nfin=32 $ four fins a load fin keep vbn low at the fast end

* A segment is switched at the sources of its loads, so the diode half needs
* no switch between its gate and drain. The replica carries the same switches.
* band0 segment, 1 unit
Nrep_sw0_p seg0_p band0_b vdd vdd pmos_slvt l=20n nfin=2 $ twice the segment fins for a small drop
Nrep_seg0_pd rep rep seg0_p vdd pmos_slvt l=175n nfin=1 $ binary weight
Nrep_seg0_pc rep vctrl seg0_p vdd pmos_slvt l=175n nfin=1 $ binary weight
Nrep_tail0 tail vbn tseg0 vss nmos_slvt l=60n nfin=4 $ four fins a load fin, as the base
Nrep_tsw0 tseg0 band0 vss vss nmos_slvt l=20n nfin=4 $ as wide as its tail for a small drop

* band1 segment, 2 units
Nrep_sw1_p seg1_p band1_b vdd vdd pmos_slvt l=20n nfin=4 $ twice the segment fins for a small drop
Nrep_seg1_pd rep rep seg1_p vdd pmos_slvt l=175n nfin=2 $ binary weight
Nrep_seg1_pc rep vctrl seg1_p vdd pmos_slvt l=175n nfin=2 $ binary weight
Nrep_tail1 tail vbn tseg1 vss nmos_slvt l=60n nfin=8 $ four fins a load fin, as the base
Nrep_tsw1 tseg1 band1 vss vss nmos_slvt l=20n nfin=8 $ as wide as its tail for a small drop

* band2 segment, 4 units
Nrep_sw2_p seg2_p band2_b vdd vdd pmos_slvt l=20n nfin=8 $ twice the segment fins for a small drop
Nrep_seg2_pd rep rep seg2_p vdd pmos_slvt l=175n nfin=4 $ binary weight
Nrep_seg2_pc rep vctrl seg2_p vdd pmos_slvt l=175n nfin=4 $ binary weight
Nrep_tail2 tail vbn tseg2 vss nmos_slvt l=60n nfin=16 $ four fins a load fin, as the base
Nrep_tsw2 tseg2 band2 vss vss nmos_slvt l=20n nfin=16 $ as wide as its tail for a small drop

* band inverters
Ninv0_n band0_b band0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv0_p band0_b band0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_n band1_b band1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv1_p band1_b band1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_n band2_b band2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum size
Ninv2_p band2_b band2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum size

* error amplifier
* vbn rises when the replica output sits above vctrl, which pulls it back down.
Namp_en amp_top en_b vdd vdd pmos_lvt l=20n nfin=4 $ as wide as the tail for a small drop
Namp_tail amp_src vctrl amp_top vdd pmos_lvt l=20n nfin=4 $ current follows the swing, a few uA
Namp_a mirror rep amp_src vdd pmos_slvt l=20n nfin=4 $ low threshold for inputs near 0.3 V
Namp_b vbn vctrl amp_src vdd pmos_slvt l=20n nfin=4 $ as Namp_a
Nmir_d mirror mirror vss vss nmos_slvt l=20n nfin=4 $ low threshold: its diode sits near vbn
Nmir_o vbn mirror vss vss nmos_slvt l=20n nfin=4 $ as Nmir_d

* power down
Nen_n en_b en vss vss nmos_lvt l=20n nfin=1 $ static enable, minimum size
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=1 $ static enable, minimum size
Noff vbn en_b vss vss nmos_lvt l=20n nfin=2 $ outdrives the amplifier when disabled

* start-up
* With no tail current the replica output sits at vdd and this path lifts vbn. It is off
* in operation, where the replica output lies below vbn plus a threshold.
Nstart_en start_top en vdd vss nmos_lvt l=20n nfin=1 $ minimum size, only a kick
Nstart vbn rep start_top vss nmos_rvt l=20n nfin=1 $ high threshold keeps it off in operation

* dominant pole of the bias loop
Chold vbn vss {50f*cap_scale}
* The replica output carries a small load of its own to keep the loop's second pole clean.
Crep_hold rep vss {2f*cap_scale}

* wire load
Crep rep vss {wire_cap}
Ctail tail vss {wire_cap}
Camp_top amp_top vss {wire_cap}
Camp_src amp_src vss {wire_cap}
Cmirror mirror vss {wire_cap}
Cen_b en_b vss {wire_cap}
Cstart_top start_top vss {wire_cap}
Cvbn vbn vss {wire_cap}
Crep_tail rep_tail vss {wire_cap}
Cband0_b band0_b vss {wire_cap}
Cband1_b band1_b vss {wire_cap}
Cband2_b band2_b vss {wire_cap}
Cseg0_p seg0_p vss {wire_cap}
Cseg1_p seg1_p vss {wire_cap}
Cseg2_p seg2_p vss {wire_cap}
Ctseg0 tseg0 vss {wire_cap}
Ctseg1 tseg1 vss {wire_cap}
Ctseg2 tseg2 vss {wire_cap}
.ends replica_bias
