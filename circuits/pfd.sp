* Tri-state phase-frequency detector
.subckt pfd ref fb rst up up_b dn dn_b vdd vss

* invert the inputs, so the NAND core triggers on rising edges
* Gates are minimum size, with NMOS stacks doubled, because each drives only a few gates.
Nrefin ref_b ref vss vss nmos_lvt l=20n nfin=1
Nrefip ref_b ref vdd vdd pmos_lvt l=20n nfin=1
Nfbin fb_b fb vss vss nmos_lvt l=20n nfin=1
Nfbip fb_b fb vdd vdd pmos_lvt l=20n nfin=1

* reference edge latch
Nuan1 u_set ref_b ua_s1 vss nmos_lvt l=20n nfin=2
Nuan2 ua_s1 u_out_b vss vss nmos_lvt l=20n nfin=2
Nuap1 u_set ref_b vdd vdd pmos_lvt l=20n nfin=1
Nuap2 u_set u_out_b vdd vdd pmos_lvt l=20n nfin=1
Nubn1 u_arm u_set ub_s1 vss nmos_lvt l=20n nfin=2
Nubn2 ub_s1 u_lock vss vss nmos_lvt l=20n nfin=2
Nubp1 u_arm u_set vdd vdd pmos_lvt l=20n nfin=1
Nubp2 u_arm u_lock vdd vdd pmos_lvt l=20n nfin=1
Nucn1 u_lock u_arm uc_s1 vss nmos_lvt l=20n nfin=2
Nucn2 uc_s1 reset_b vss vss nmos_lvt l=20n nfin=2
Nucp1 u_lock u_arm vdd vdd pmos_lvt l=20n nfin=1
Nucp2 u_lock reset_b vdd vdd pmos_lvt l=20n nfin=1
Nuon1 u_out_b u_set uo_s1 vss nmos_lvt l=20n nfin=2
Nuon2 uo_s1 u_arm uo_s2 vss nmos_lvt l=20n nfin=2
Nuon3 uo_s2 reset_b vss vss nmos_lvt l=20n nfin=2
Nuop1 u_out_b u_set vdd vdd pmos_lvt l=20n nfin=1
Nuop2 u_out_b u_arm vdd vdd pmos_lvt l=20n nfin=1
Nuop3 u_out_b reset_b vdd vdd pmos_lvt l=20n nfin=1

* feedback edge latch
Ndan1 d_set fb_b da_s1 vss nmos_lvt l=20n nfin=2
Ndan2 da_s1 d_out_b vss vss nmos_lvt l=20n nfin=2
Ndap1 d_set fb_b vdd vdd pmos_lvt l=20n nfin=1
Ndap2 d_set d_out_b vdd vdd pmos_lvt l=20n nfin=1
Ndbn1 d_arm d_set db_s1 vss nmos_lvt l=20n nfin=2
Ndbn2 db_s1 d_lock vss vss nmos_lvt l=20n nfin=2
Ndbp1 d_arm d_set vdd vdd pmos_lvt l=20n nfin=1
Ndbp2 d_arm d_lock vdd vdd pmos_lvt l=20n nfin=1
Ndcn1 d_lock d_arm dc_s1 vss nmos_lvt l=20n nfin=2
Ndcn2 dc_s1 reset_b vss vss nmos_lvt l=20n nfin=2
Ndcp1 d_lock d_arm vdd vdd pmos_lvt l=20n nfin=1
Ndcp2 d_lock reset_b vdd vdd pmos_lvt l=20n nfin=1
Ndon1 d_out_b d_set do_s1 vss nmos_lvt l=20n nfin=2
Ndon2 do_s1 d_arm do_s2 vss nmos_lvt l=20n nfin=2
Ndon3 do_s2 reset_b vss vss nmos_lvt l=20n nfin=2
Ndop1 d_out_b d_set vdd vdd pmos_lvt l=20n nfin=1
Ndop2 d_out_b d_arm vdd vdd pmos_lvt l=20n nfin=1
Ndop3 d_out_b reset_b vdd vdd pmos_lvt l=20n nfin=1

* detect both latches set
Nrqn1 clear_b u_set rq_s1 vss nmos_lvt l=20n nfin=2
Nrqn2 rq_s1 u_arm rq_s2 vss nmos_lvt l=20n nfin=2
Nrqn3 rq_s2 d_set rq_s3 vss nmos_lvt l=20n nfin=2
Nrqn4 rq_s3 d_arm vss vss nmos_lvt l=20n nfin=2
Nrqp1 clear_b u_set vdd vdd pmos_lvt l=20n nfin=1
Nrqp2 clear_b u_arm vdd vdd pmos_lvt l=20n nfin=1
Nrqp3 clear_b d_set vdd vdd pmos_lvt l=20n nfin=1
Nrqp4 clear_b d_arm vdd vdd pmos_lvt l=20n nfin=1
Nrqin clear clear_b vss vss nmos_lvt l=20n nfin=1
Nrqip clear clear_b vdd vdd pmos_lvt l=20n nfin=1

* merge the external reset
Nrmp1 rm_s1 clear vdd vdd pmos_lvt l=20n nfin=2
Nrmp2 reset_req_b rst rm_s1 vdd pmos_lvt l=20n nfin=2
Nrmn1 reset_req_b clear vss vss nmos_lvt l=20n nfin=1
Nrmn2 reset_req_b rst vss vss nmos_lvt l=20n nfin=1

* delay the reset against the dead zone
* Two inverters of 54 nm length set the shortest up/dn pulse to 45 ps at the fast corner.
Nrd1n reset_d1 reset_req_b vss vss nmos_lvt l=54n nfin=1
Nrd1p reset_d1 reset_req_b vdd vdd pmos_lvt l=54n nfin=1
Nrd2n reset_b reset_d1 vss vss nmos_lvt l=54n nfin=1
Nrd2p reset_b reset_d1 vdd vdd pmos_lvt l=54n nfin=1

* drive up and up_b with matched delay
* The pass gate stands in for one inverter, so both outputs switch within about 1 ps.
* The last stages are sized for the pump switch gates.
Nux1n u_out_c u_out_b vss vss nmos_lvt l=20n nfin=2
Nux1p u_out_c u_out_b vdd vdd pmos_lvt l=20n nfin=2
Nux2n up_b u_out_c vss vss nmos_lvt l=20n nfin=3
Nux2p up_b u_out_c vdd vdd pmos_lvt l=20n nfin=3
Nutn u_out_t vdd u_out_b vss nmos_lvt l=20n nfin=1
Nutp u_out_t vss u_out_b vdd pmos_lvt l=20n nfin=1
Nux3n up u_out_t vss vss nmos_lvt l=20n nfin=3
Nux3p up u_out_t vdd vdd pmos_lvt l=20n nfin=3

* drive dn and dn_b with matched delay
* The pass gate stands in for one inverter, so both outputs switch within about 1 ps.
* The last stages are sized for the pump switch gates.
Ndx1n d_out_c d_out_b vss vss nmos_lvt l=20n nfin=2
Ndx1p d_out_c d_out_b vdd vdd pmos_lvt l=20n nfin=2
Ndx2n dn_b d_out_c vss vss nmos_lvt l=20n nfin=3
Ndx2p dn_b d_out_c vdd vdd pmos_lvt l=20n nfin=3
Ndtn d_out_t vdd d_out_b vss nmos_lvt l=20n nfin=1
Ndtp d_out_t vss d_out_b vdd pmos_lvt l=20n nfin=1
Ndx3n dn d_out_t vss vss nmos_lvt l=20n nfin=3
Ndx3p dn d_out_t vdd vdd pmos_lvt l=20n nfin=3

* wire load
Cclear clear vss {wire_cap}
Cclear_b clear_b vss {wire_cap}
Cd_arm d_arm vss {wire_cap}
Cd_lock d_lock vss {wire_cap}
Cd_out_b d_out_b vss {wire_cap}
Cd_out_c d_out_c vss {wire_cap}
Cd_out_t d_out_t vss {wire_cap}
Cd_set d_set vss {wire_cap}
Cda_s1 da_s1 vss {wire_cap}
Cdb_s1 db_s1 vss {wire_cap}
Cdc_s1 dc_s1 vss {wire_cap}
Cdn dn vss {wire_cap}
Cdn_b dn_b vss {wire_cap}
Cdo_s1 do_s1 vss {wire_cap}
Cdo_s2 do_s2 vss {wire_cap}
Cfb_b fb_b vss {wire_cap}
Cref_b ref_b vss {wire_cap}
Creset_b reset_b vss {wire_cap}
Creset_d1 reset_d1 vss {wire_cap}
Creset_req_b reset_req_b vss {wire_cap}
Crm_s1 rm_s1 vss {wire_cap}
Crq_s1 rq_s1 vss {wire_cap}
Crq_s2 rq_s2 vss {wire_cap}
Crq_s3 rq_s3 vss {wire_cap}
Cu_arm u_arm vss {wire_cap}
Cu_lock u_lock vss {wire_cap}
Cu_out_b u_out_b vss {wire_cap}
Cu_out_c u_out_c vss {wire_cap}
Cu_out_t u_out_t vss {wire_cap}
Cu_set u_set vss {wire_cap}
Cua_s1 ua_s1 vss {wire_cap}
Cub_s1 ub_s1 vss {wire_cap}
Cuc_s1 uc_s1 vss {wire_cap}
Cuo_s1 uo_s1 vss {wire_cap}
Cuo_s2 uo_s2 vss {wire_cap}
Cup up vss {wire_cap}
Cup_b up_b vss {wire_cap}
.ends
