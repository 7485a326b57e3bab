* Second-order passive loop filter
.subckt loop_filter in out vdd vss

* integrating capacitor
* The pump's charge settles onto C1 and C2 together within 0.3 ns, so the loop gain follows
* their sum, 2.6 pF. C1 alone would overstate it.
C1 in vdd {1.0p*cap_scale}

* ripple pole near 200 MHz
* C2 is the larger part, because it alone holds vctrl against the fast gate charge at the
* reference edges.
R1 in out {500*res_scale}
C2 out vdd {1.6p*cap_scale}

* wire load
Cwin in vss {wire_cap}
Cwout out vss {wire_cap}
.ends
