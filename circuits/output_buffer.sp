* Output clock buffer
.subckt output_buffer in_p in_n clk_out vdd vss

* convert the ring levels
Xconv in_p in_n conv vdd vss ring_to_cmos

* drive the clock tree root
Nd1_n drive_b conv vss vss nmos_lvt l=20n nfin=12 $ about fanout 5 from the converter
Nd1_p drive_b conv vdd vdd pmos_lvt l=20n nfin=14 $ balanced against the nmos for duty cycle
Nd2_n clk_out drive_b vss vss nmos_lvt l=20n nfin=56 $ 20 fF edge under 15 ps at ss
Nd2_p clk_out drive_b vdd vdd pmos_lvt l=20n nfin=64 $ balanced against the nmos for duty cycle

* wire loads
Cconv conv vss {wire_cap}
Cdrive_b drive_b vss {wire_cap}
Cclk_out clk_out vss {wire_cap}
.ends
