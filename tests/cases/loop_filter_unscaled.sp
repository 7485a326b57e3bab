* Loop filter with a missing scale and a missing wire load
.subckt loop_filter in out vdd vss
C1 in vdd 2.2p
R1 in out {2k*res_scale}
C2 out vdd {0.4p*cap_scale}
Bx out vss v=0
Cwin in vss {wire_cap}
.ends
