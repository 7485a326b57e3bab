* Tri-state phase-frequency detector
.subckt pfd ref fb rst up up_b dn dn_b vdd vss

* invert the inputs, so the NAND core triggers on rising edges
* Gates are minimum size, with NMOS stacks doubled, because each drives only a few gates.
Nrefin ref_b ref vss vss nmos_lvt l=20n nfin=1 $ input inverter: minimum, drives two gates
Nrefip ref_b ref vdd vdd pmos_lvt l=20n nfin=1 $ input inverter: minimum, drives two gates
Nfbin fb_b fb vss vss nmos_lvt l=20n nfin=1 $ input inverter: minimum, drives two gates
Nfbip fb_b fb vdd vdd pmos_lvt l=20n nfin=1 $ input inverter: minimum, drives two gates

* reference edge latch
Nuan1 u_set ref_b ua_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nuan2 ua_s1 u_out_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nuap1 u_set ref_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nuap2 u_set u_out_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nubn1 u_arm u_set ub_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nubn2 ub_s1 u_lock vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nubp1 u_arm u_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nubp2 u_arm u_lock vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nucn1 u_lock u_arm uc_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nucn2 uc_s1 reset_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nucp1 u_lock u_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nucp2 u_lock reset_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nuon1 u_out_b u_set uo_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nuon2 uo_s1 u_arm uo_s2 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nuon3 uo_s2 reset_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nuop1 u_out_b u_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nuop2 u_out_b u_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nuop3 u_out_b reset_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates

* feedback edge latch
Ndan1 d_set fb_b da_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndan2 da_s1 d_out_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndap1 d_set fb_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndap2 d_set d_out_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndbn1 d_arm d_set db_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndbn2 db_s1 d_lock vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndbp1 d_arm d_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndbp2 d_arm d_lock vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndcn1 d_lock d_arm dc_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndcn2 dc_s1 reset_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndcp1 d_lock d_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndcp2 d_lock reset_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndon1 d_out_b d_set do_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndon2 do_s1 d_arm do_s2 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndon3 do_s2 reset_b vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Ndop1 d_out_b d_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndop2 d_out_b d_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Ndop3 d_out_b reset_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates

* detect both latches set
Nrqn1 clear_b u_set rq_s1 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nrqn2 rq_s1 u_arm rq_s2 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nrqn3 rq_s2 d_set rq_s3 vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nrqn4 rq_s3 d_arm vss vss nmos_lvt l=20n nfin=2 $ stacked NMOS doubled against the PMOS
Nrqp1 clear_b u_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nrqp2 clear_b u_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nrqp3 clear_b d_set vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nrqp4 clear_b d_arm vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives only a few gates
Nrqin clear clear_b vss vss nmos_lvt l=20n nfin=1 $ minimum: drives the reset merge
Nrqip clear clear_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives the reset merge

* merge the external reset
Nrmp1 rm_s1 clear vdd vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack doubled
Nrmp2 reset_req_b rst rm_s1 vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack doubled
Nrmn1 reset_req_b clear vss vss nmos_lvt l=20n nfin=1 $ reset merge: light load
Nrmn2 reset_req_b rst vss vss nmos_lvt l=20n nfin=1 $ reset merge: light load

* delay the reset against the dead zone
* Two inverters of 54 nm length set the shortest up/dn pulse to 45 ps at the fast corner.
Nrd1n reset_d1 reset_req_b vss vss nmos_lvt l=54n nfin=1 $ 54 nm length sets the 45 ps reset delay at ff
Nrd1p reset_d1 reset_req_b vdd vdd pmos_lvt l=54n nfin=1 $ 54 nm length sets the 45 ps reset delay at ff
Nrd2n reset_b reset_d1 vss vss nmos_lvt l=54n nfin=1 $ 54 nm length sets the 45 ps reset delay at ff
Nrd2p reset_b reset_d1 vdd vdd pmos_lvt l=54n nfin=1 $ 54 nm length sets the 45 ps reset delay at ff

* drive up and up_b with matched delay
* The pass gate stands in for one inverter, so both outputs switch within about 1 ps.
* The last stages are sized for the pump switch gates.
Nux1n u_out_c u_out_b vss vss nmos_lvt l=20n nfin=2 $ first output stage: drives the last stage and the pass gate
Nux1p u_out_c u_out_b vdd vdd pmos_lvt l=20n nfin=2 $ first output stage: drives the last stage and the pass gate
Nux2n up_b u_out_c vss vss nmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Nux2p up_b u_out_c vdd vdd pmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Nutn u_out_t vdd u_out_b vss nmos_lvt l=20n nfin=1 $ pass gate: one inverter delay
Nutp u_out_t vss u_out_b vdd pmos_lvt l=20n nfin=1 $ pass gate: one inverter delay
Nux3n up u_out_t vss vss nmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Nux3p up u_out_t vdd vdd pmos_lvt l=20n nfin=3 $ last stage: pump switch gates

* drive dn and dn_b with matched delay
* The pass gate stands in for one inverter, so both outputs switch within about 1 ps.
* The last stages are sized for the pump switch gates.
Ndx1n d_out_c d_out_b vss vss nmos_lvt l=20n nfin=2 $ first output stage: drives the last stage and the pass gate
Ndx1p d_out_c d_out_b vdd vdd pmos_lvt l=20n nfin=2 $ first output stage: drives the last stage and the pass gate
Ndx2n dn_b d_out_c vss vss nmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Ndx2p dn_b d_out_c vdd vdd pmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Ndtn d_out_t vdd d_out_b vss nmos_lvt l=20n nfin=1 $ pass gate: one inverter delay
Ndtp d_out_t vss d_out_b vdd pmos_lvt l=20n nfin=1 $ pass gate: one inverter delay
Ndx3n dn d_out_t vss vss nmos_lvt l=20n nfin=3 $ last stage: pump switch gates
Ndx3p dn d_out_t vdd vdd pmos_lvt l=20n nfin=3 $ last stage: pump switch gates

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
