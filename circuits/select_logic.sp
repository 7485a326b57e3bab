* Injection window select

.subckt select_logic tc ph_a ph_b inj_en sel sel_b det_win vdd vss

* qualify the terminal count
Ne1 eb tc vdd vdd pmos_lvt l=20n nfin=1 $ NAND: slow inputs, minimum size
Ne2 eb inj_en vdd vdd pmos_lvt l=20n nfin=1 $ NAND
Ne3 eb tc se vss nmos_lvt l=20n nfin=1 $ NAND
Ne4 se inj_en vss vss nmos_lvt l=20n nfin=1 $ NAND

* window enable latch
* The latch is open only while the window phase is low, so the gates below never see the
* enable move inside a window and sel cannot be cut short or glitch.
Nl1 pl eb vdd vdd pmos_lvt l=20n nfin=2 $ latch input: clocked inverter
Nl2 en ph_a pl vdd pmos_lvt l=20n nfin=2 $ latch input: open while ph_a is low
Nl3 en ph_b nl vss nmos_lvt l=20n nfin=2 $ latch input: open while ph_b is high
Nl4 nl eb vss vss nmos_lvt l=20n nfin=2 $ latch input: clocked inverter
Nl5 enb en vdd vdd pmos_lvt l=20n nfin=2 $ latch inverter: drives the NOR
Nl6 enb en vss vss nmos_lvt l=20n nfin=2 $ latch inverter: drives the NOR
Nl7 pk enb vdd vdd pmos_lvt l=20n nfin=1 $ keeper: holds en while the window is open
Nl8 en ph_b pk vdd pmos_lvt l=20n nfin=1 $ keeper: on while ph_b is low
Nl9 en ph_a nk vss nmos_lvt l=20n nfin=1 $ keeper: on while ph_a is high
Nl10 nk enb vss vss nmos_lvt l=20n nfin=1 $ keeper

* gate the window phase
* sel comes from a NAND on ph_a and sel_b from a NOR on ph_b, each through one driver,
* so both outputs switch two gates after their own phase and cross together.
Na1 wb ph_a vdd vdd pmos_slvt l=20n nfin=3 $ NAND: window phase into sel
Na2 wb en vdd vdd pmos_slvt l=20n nfin=3 $ NAND
Na3 wb ph_a sa vss nmos_slvt l=20n nfin=4 $ NAND: stacked pair
Na4 sa en vss vss nmos_slvt l=20n nfin=4 $ NAND
No1 po ph_b vdd vdd pmos_slvt l=20n nfin=5 $ NOR: window phase into sel_b, stacked pair
No2 w enb po vdd pmos_slvt l=20n nfin=5 $ NOR
No3 w ph_b vss vss nmos_slvt l=20n nfin=2 $ NOR
No4 w enb vss vss nmos_slvt l=20n nfin=2 $ NOR

* drive the mux
Nb1p sel wb vdd vdd pmos_slvt l=20n nfin=10 $ sel driver: 48-fin steering gate in the mux
Nb1n sel wb vss vss nmos_slvt l=20n nfin=10 $ sel driver
Nc1p sel_b w vdd vdd pmos_slvt l=20n nfin=10 $ sel_b driver: 48-fin steering gate in the mux
Nc1n sel_b w vss vss nmos_slvt l=20n nfin=10 $ sel_b driver

* drive the detector window
Nd1p det_win wb vdd vdd pmos_slvt l=20n nfin=1 $ det_win: one inverter in the detector
Nd1n det_win wb vss vss nmos_slvt l=20n nfin=1 $ det_win

* wire load
Ceb eb vss {wire_cap}
Cse se vss {wire_cap}
Cpl pl vss {wire_cap}
Cen en vss {wire_cap}
Cnl nl vss {wire_cap}
Cenb enb vss {wire_cap}
Cpk pk vss {wire_cap}
Cnk nk vss {wire_cap}
Cwb wb vss {wire_cap}
Csa sa vss {wire_cap}
Cpo po vss {wire_cap}
Cw w vss {wire_cap}
Csel sel vss {wire_cap}
Csel_b sel_b vss {wire_cap}
Cdet_win det_win vss {wire_cap}

.ends
