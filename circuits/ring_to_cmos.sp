* Ring-level to CMOS converter

.subckt ring_to_cmos in_p in_n out vdd vss

* first mirror amplifier, xa follows in_p
Na1 da in_p ta vss nmos_slvt l=20n nfin=2 $ input pair: fully steered by the 0.34 V swing
Na2 xa in_n ta vss nmos_slvt l=20n nfin=2 $ input pair: matches Na1
Npa1 da da vdd vdd pmos_slvt l=20n nfin=2 $ mirror diode: sets xa mid-rail at balance
Npa2 xa da vdd vdd pmos_slvt l=20n nfin=2 $ mirror output: equal to the diode
Nta ta vdd vss vss nmos_lvt l=20n nfin=1 $ tail: about 30 uA with its gate at vdd, no bias needed

* second mirror amplifier, xb follows in_n
* Each input then drives one diode-side and one output-side gate, so both inputs load the ring alike.
Nb1 db in_n tb vss nmos_slvt l=20n nfin=2 $ input pair: copy of Na1
Nb2 xb in_p tb vss nmos_slvt l=20n nfin=2 $ input pair: copy of Na2
Npb1 db db vdd vdd pmos_slvt l=20n nfin=2 $ mirror diode: copy of Npa1
Npb2 xb db vdd vdd pmos_slvt l=20n nfin=2 $ mirror output: copy of Npa2
Ntb tb vdd vss vss nmos_lvt l=20n nfin=1 $ tail: copy of Nta

* restoring inverters
Nia_p ya xa vdd vdd pmos_slvt l=20n nfin=2 $ first inverter: light load on the amplifier
Nia_n ya xa vss vss nmos_slvt l=20n nfin=2 $ first inverter: equal fins keep the threshold mid-rail
Nib_p yb xb vdd vdd pmos_slvt l=20n nfin=2 $ copy of Nia_p
Nib_n yb xb vss vss nmos_slvt l=20n nfin=2 $ copy of Nia_n

* cross-coupled pair
* A weak latch between ya and yb pulls the two edges together and holds the duty cycle near 50%.
Nca_p ya yb vdd vdd pmos_slvt l=20n nfin=1 $ latch: half the inverter drive so it never wins
Nca_n ya yb vss vss nmos_slvt l=20n nfin=1 $ latch: as Nca_p
Ncb_p yb ya vdd vdd pmos_slvt l=20n nfin=1 $ latch: as Nca_p
Ncb_n yb ya vss vss nmos_slvt l=20n nfin=1 $ latch: as Nca_p

* output drivers
No_p out ya vdd vdd pmos_slvt l=20n nfin=4 $ driver: a few fF of load in about 8 ps
No_n out ya vss vss nmos_slvt l=20n nfin=4 $ driver: as No_p
Nd_p zb yb vdd vdd pmos_slvt l=20n nfin=4 $ dummy driver: loads yb like ya
Nd_n zb yb vss vss nmos_slvt l=20n nfin=4 $ dummy driver: as Nd_p

* wire load
Cda da vss {wire_cap}
Cxa xa vss {wire_cap}
Cta ta vss {wire_cap}
Cdb db vss {wire_cap}
Cxb xb vss {wire_cap}
Ctb tb vss {wire_cap}
Cya ya vss {wire_cap}
Cyb yb vss {wire_cap}
Czb zb vss {wire_cap}
Cout out vss {wire_cap}

.ends
