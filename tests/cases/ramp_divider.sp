Ramp into a resistive divider, source of the wrdata reader cases
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
R2 b 0 1k
.tran 0.1n 1n
.control
run
wrdata ramp_divider.txt v(a) v(b)
set wr_vecnames
wrdata ramp_divider_named.txt v(a) v(b)
.endc
.end
