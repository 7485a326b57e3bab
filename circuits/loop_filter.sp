* Second-order passive loop filter
.subckt loop_filter in out vdd vss

* integrating capacitor
C1 in vdd {2.2p*cap_scale}

* ripple pole near 200 MHz
R1 in out {2k*res_scale}
C2 out vdd {0.4p*cap_scale}

* wire load
Cwin in vss {wire_cap}
Cwout out vss {wire_cap}
.ends
