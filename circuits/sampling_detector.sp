* Sampling detector at the mux inputs
.subckt sampling_detector ref_p ref_n ring_p ring_n det_win early vdd vss

* convert both pairs with identical converters and loads
Xref ref_p ref_n ref_clk vdd vss ring_to_cmos
Xring ring_p ring_n ring_clk vdd vss ring_to_cmos

* buffer the window into latch clocks
Nwbn win_b det_win vss vss nmos_lvt l=20n nfin=1 $ light clock load
Nwbp win_b det_win vdd vdd pmos_lvt l=20n nfin=1 $ light clock load
Nwn win win_b vss vss nmos_lvt l=20n nfin=1 $ light clock load
Nwp win win_b vdd vdd pmos_lvt l=20n nfin=1 $ light clock load

* delay the arbiter enable behind the latch clocks
* The arbiter must release only after the master latch has closed, so its
* enable trails the latch clock by two more inverters.
Nabn arm_b win vss vss nmos_lvt l=20n nfin=1 $ delay stage
Nabp arm_b win vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Nan arm arm_b vss vss nmos_lvt l=20n nfin=2 $ drives the arbiter footer
Nap arm arm_b vdd vdd pmos_lvt l=20n nfin=2 $ drives both arbiter pull-ups

* arbiter, reference side
* The arbiter and its filter are slvt so that a near tie at ss resolves before
* the window closes. A tie still open at that point is captured as late.
Nqf_r q_ref ref_clk qf_s vss nmos_slvt l=20n nfin=6 $ request input, fins for matching
Nqf_x qf_s q_ring foot vss nmos_slvt l=20n nfin=6 $ cross-coupled, fins for matching
Npf_r q_ref ref_clk vdd vdd pmos_slvt l=20n nfin=3 $ request pull-up, fins for matching
Npf_x q_ref q_ring vdd vdd pmos_slvt l=20n nfin=4 $ fast recovery of the losing side
Npf_a q_ref arm vdd vdd pmos_slvt l=20n nfin=2 $ reset pull-up

* arbiter, ring side
Nqr_r q_ring ring_clk qr_s vss nmos_slvt l=20n nfin=6 $ request input, fins for matching
Nqr_x qr_s q_ref foot vss nmos_slvt l=20n nfin=6 $ cross-coupled, fins for matching
Npr_r q_ring ring_clk vdd vdd pmos_slvt l=20n nfin=3 $ request pull-up, fins for matching
Npr_x q_ring q_ref vdd vdd pmos_slvt l=20n nfin=4 $ fast recovery of the losing side
Npr_a q_ring arm vdd vdd pmos_slvt l=20n nfin=2 $ reset pull-up

* enable both sides through one footer
* Sharing the footer keeps its threshold out of the race.
Nfoot foot arm vss vss nmos_slvt l=20n nfin=12 $ carries one side's full stack current

* filter metastable states out of the grants
Ngf_n grant_ref q_ref vss vss nmos_slvt l=20n nfin=1 $ holds grant low
Ngf_p grant_ref q_ref q_ring vdd pmos_slvt l=20n nfin=2 $ passes only a resolved split
Ngr_n grant_ring q_ring vss vss nmos_slvt l=20n nfin=1 $ holds grant low
Ngr_p grant_ring q_ring q_ref vdd pmos_slvt l=20n nfin=2 $ passes only a resolved split

* load the unused grant as the used one
Ndt_n dummy win grant_ref vss nmos_lvt l=20n nfin=2 $ copy of master gate
Ndt_p dummy win_b grant_ref vdd pmos_lvt l=20n nfin=2 $ copy of master gate
Ndi_n dummy_b dummy vss vss nmos_lvt l=20n nfin=1 $ copy of master inverter
Ndi_p dummy_b dummy vdd vdd pmos_lvt l=20n nfin=1 $ copy of master inverter

* master latch, open while the window is high
Nmt_n master win grant_ring vss nmos_lvt l=20n nfin=2 $ passes a late grant before the window closes
Nmt_p master win_b grant_ring vdd pmos_lvt l=20n nfin=2 $ as Nmt_n
Nmi_n master_b master vss vss nmos_lvt l=20n nfin=1 $ minimum latch
Nmi_p master_b master vdd vdd pmos_lvt l=20n nfin=1 $ minimum latch
Nmf_p1 mf_p master_b vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nmf_p2 master win mf_p vdd pmos_lvt l=20n nfin=1 $ keeper
Nmf_n2 master win_b mf_n vss nmos_lvt l=20n nfin=1 $ keeper
Nmf_n1 mf_n master_b vss vss nmos_lvt l=20n nfin=1 $ keeper

* slave latch, open while the window is low
Nst_n slave win_b master_b vss nmos_lvt l=20n nfin=1 $ minimum latch
Nst_p slave win master_b vdd pmos_lvt l=20n nfin=1 $ minimum latch
Nsi_n early slave vss vss nmos_lvt l=20n nfin=2 $ drives the logic input
Nsi_p early slave vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nsf_p1 sf_p early vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nsf_p2 slave win_b sf_p vdd pmos_lvt l=20n nfin=1 $ keeper
Nsf_n2 slave win sf_n vss nmos_lvt l=20n nfin=1 $ keeper
Nsf_n1 sf_n early vss vss nmos_lvt l=20n nfin=1 $ keeper

* wire loads
Cref_clk ref_clk vss {wire_cap}
Cring_clk ring_clk vss {wire_cap}
Cwin_b win_b vss {wire_cap}
Cwin win vss {wire_cap}
Carm_b arm_b vss {wire_cap}
Carm arm vss {wire_cap}
Cq_ref q_ref vss {wire_cap}
Cq_ring q_ring vss {wire_cap}
Cqf_s qf_s vss {wire_cap}
Cqr_s qr_s vss {wire_cap}
Cfoot foot vss {wire_cap}
Cgrant_ref grant_ref vss {wire_cap}
Cgrant_ring grant_ring vss {wire_cap}
Cdummy dummy vss {wire_cap}
Cdummy_b dummy_b vss {wire_cap}
Cmaster master vss {wire_cap}
Cmaster_b master_b vss {wire_cap}
Cmf_p mf_p vss {wire_cap}
Cmf_n mf_n vss {wire_cap}
Cslave slave vss {wire_cap}
Csf_p sf_p vss {wire_cap}
Csf_n sf_n vss {wire_cap}
Cearly early vss {wire_cap}
.ends
