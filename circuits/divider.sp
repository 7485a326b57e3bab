* Programmable ring-cycle divider

* TSPC flip-flop with an enable folded into its input stage (d and en both high store a 1)
.subckt divider_dff d en ck q qb vdd vss
Nd1 pu d vdd vdd pmos_lvt l=20n nfin=2 $ input pull-up: parallel pair of the NAND
Nd2 pu en vdd vdd pmos_lvt l=20n nfin=2 $ input pull-up: as Nd1
Nd3 x ck pu vdd pmos_lvt l=20n nfin=2 $ clock gate: x only rises while ck is low
Nd4 x d sn vss nmos_lvt l=20n nfin=2 $ input pull-down: series pair of the NAND
Nd5 sn en vss vss nmos_lvt l=20n nfin=2 $ input pull-down: as Nd4
Nd6 y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge: half a cycle to charge one node
Nd7 y x se vss nmos_lvt l=20n nfin=2 $ evaluate: discharges y early in the high phase
Nd8 se ck vss vss nmos_lvt l=20n nfin=2 $ evaluate foot: as Nd7
Nd9 qb y vdd vdd pmos_lvt l=20n nfin=2 $ output stage pull-up
Nd10 qb ck so vss nmos_lvt l=20n nfin=2 $ output stage clocked pull-down
Nd11 so y vss vss nmos_lvt l=20n nfin=2 $ output stage pull-down: as Nd10
Nd12 q qb vdd vdd pmos_lvt l=20n nfin=1 $ true output: one or two fanouts
Nd13 q qb vss vss nmos_lvt l=20n nfin=1 $ true output: as Nd12
Cpu pu vss {wire_cap}
Cx x vss {wire_cap}
Csn sn vss {wire_cap}
Cy y vss {wire_cap}
Cse se vss {wire_cap}
Cqb qb vss {wire_cap}
Cso so vss {wire_cap}
Cq q vss {wire_cap}
.ends

.subckt divider clk nsel0 nsel1 en tc fb vdd vss

* buffer the clock
Nck1p ckb clk vdd vdd pmos_lvt l=20n nfin=2 $ clock input: light load on the converter
Nck1n ckb clk vss vss nmos_lvt l=20n nfin=2 $ clock input: as Nck1p
Nck2p ck ckb vdd vdd pmos_lvt l=20n nfin=6 $ clock driver: nine flip-flops and the gate
Nck2n ck ckb vss vss nmos_lvt l=20n nfin=6 $ clock driver: as Nck2p

* buffer the enable
Nen1p enb en vdd vdd pmos_lvt l=20n nfin=1 $ enable input
Nen1n enb en vss vss nmos_lvt l=20n nfin=1 $ enable input
Nen2p eni enb vdd vdd pmos_lvt l=20n nfin=2 $ enable driver: nine flip-flops
Nen2n eni enb vss vss nmos_lvt l=20n nfin=2 $ enable driver

* decode the ratio
* Stage 1 enters the count for N = 16, stage 2 for N = 14 and stage 3 for N = 12.
Nm8p m8b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ static select
Nm8n m8b nsel1 vss vss nmos_lvt l=20n nfin=1 $ static select
Nm7a m7b nsel1 pm7 vdd pmos_lvt l=20n nfin=1 $ static select, NOR
Nm7b pm7 nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ static select, NOR
Nm7c m7b nsel1 vss vss nmos_lvt l=20n nfin=1 $ static select, NOR
Nm7d m7b nsel0 vss vss nmos_lvt l=20n nfin=1 $ static select, NOR
Nm7p m7 m7b vdd vdd pmos_lvt l=20n nfin=1 $ static select
Nm7n m7 m7b vss vss nmos_lvt l=20n nfin=1 $ static select

* select the entry stage
Nt2a d2 nsel1 q1 vss nmos_lvt l=20n nfin=1 $ N = 16: stage 2 follows stage 1
Nt2b d2 m8b q1 vdd pmos_lvt l=20n nfin=1 $ N = 16: as Nt2a
Nt2c d2 m8b qb8 vss nmos_lvt l=20n nfin=1 $ N = 14: stage 2 takes the feedback
Nt2d d2 nsel1 qb8 vdd pmos_lvt l=20n nfin=1 $ N = 14: as Nt2c
Nt3a d3 m7 q2 vss nmos_lvt l=20n nfin=1 $ N = 14, 16: stage 3 follows stage 2
Nt3b d3 m7b q2 vdd pmos_lvt l=20n nfin=1 $ N = 14, 16: as Nt3a
Nt3c d3 m7b qb8 vss nmos_lvt l=20n nfin=1 $ N = 12: stage 3 takes the feedback
Nt3d d3 m7 qb8 vdd pmos_lvt l=20n nfin=1 $ N = 12: as Nt3c

* Johnson counter
X1 qb8 eni ck q1 qb1 vdd vss divider_dff
X2 d2 eni ck q2 qb2 vdd vss divider_dff
X3 d3 eni ck q3 qb3 vdd vss divider_dff
X4 q3 eni ck q4 qb4 vdd vss divider_dff
X5 q4 eni ck q5 qb5 vdd vss divider_dff
X6 q5 eni ck q6 qb6 vdd vss divider_dff
X7 q6 eni ck q7 qb7 vdd vss divider_dff
X8 q7 eni ck q8 qb8 vdd vss divider_dff

* terminal count
* Stages 7 and 8 alone high is the second last state at every ratio, so tc is high for the last one.
X9 q7 qb6 ck tc tcb vdd vss divider_dff

* gate the replaced edge
* The latch opens only while ck is low, so tc falling just after the replaced edge cannot cut fb short.
Nl1 pl tc vdd vdd pmos_lvt l=20n nfin=1 $ latch: clocked inverter
Nl2 gb ck pl vdd pmos_lvt l=20n nfin=1 $ latch: open while ck is low
Nl3 gb ckb nl vss nmos_lvt l=20n nfin=1 $ latch: open while ck is low
Nl4 nl tc vss vss nmos_lvt l=20n nfin=1 $ latch: clocked inverter
Nf1 pf ckb vdd vdd pmos_lvt l=20n nfin=2 $ NOR: ck high and the latch open to tc
Nf2 fbr gb pf vdd pmos_lvt l=20n nfin=2 $ NOR: as Nf1
Nf3 fbr ckb vss vss nmos_lvt l=20n nfin=1 $ NOR
Nf4 fbr gb vss vss nmos_lvt l=20n nfin=1 $ NOR
Nf5p fbi fbr vdd vdd pmos_lvt l=20n nfin=2 $ fb buffer
Nf5n fbi fbr vss vss nmos_lvt l=20n nfin=2 $ fb buffer
Nf6p fb fbi vdd vdd pmos_lvt l=20n nfin=4 $ fb driver: PFD input
Nf6n fb fbi vss vss nmos_lvt l=20n nfin=4 $ fb driver: PFD input

* wire load
Cckb ckb vss {wire_cap}
Cck ck vss {wire_cap}
Cenb enb vss {wire_cap}
Ceni eni vss {wire_cap}
Cm8b m8b vss {wire_cap}
Cpm7 pm7 vss {wire_cap}
Cm7b m7b vss {wire_cap}
Cm7 m7 vss {wire_cap}
Cd2 d2 vss {wire_cap}
Cd3 d3 vss {wire_cap}
Cq1 q1 vss {wire_cap}
Cq2 q2 vss {wire_cap}
Cq3 q3 vss {wire_cap}
Cq4 q4 vss {wire_cap}
Cq5 q5 vss {wire_cap}
Cq6 q6 vss {wire_cap}
Cq7 q7 vss {wire_cap}
Cq8 q8 vss {wire_cap}
Cqb1 qb1 vss {wire_cap}
Cqb2 qb2 vss {wire_cap}
Cqb3 qb3 vss {wire_cap}
Cqb4 qb4 vss {wire_cap}
Cqb5 qb5 vss {wire_cap}
Cqb6 qb6 vss {wire_cap}
Cqb7 qb7 vss {wire_cap}
Cqb8 qb8 vss {wire_cap}
Ctc tc vss {wire_cap}
Ctcb tcb vss {wire_cap}
Cpl pl vss {wire_cap}
Cgb gb vss {wire_cap}
Cnl nl vss {wire_cap}
Cpf pf vss {wire_cap}
Cfbr fbr vss {wire_cap}
Cfbi fbi vss {wire_cap}
Cfb fb vss {wire_cap}

.ends
