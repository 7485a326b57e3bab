* Ring frequency under supply ripple, replica active
.include ../circuits/delay_stage.sp
.include ../circuits/mux_stage.sp
.include ../circuits/replica_bias.sp
.include ../circuits/ref_buffer.sp
.include ../circuits/ring_to_cmos.sp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15e-15

* run settings, changed by the control loop
.param swing=0.40 bit0=0 bit1=0 bit2=0
.param step=0 t_up=1 t_down=2 ripple=0 t_ripple=1

* supply with its step and ripple
Vsupply vdd_step 0 pwl(0 {vdd} {t_up} {vdd} {t_up+50p} {vdd*(1+step)} {t_down} {vdd*(1+step)} {t_down+50p} {vdd*(1-step)})
Vripple vdd vdd_step sin(0 {ripple} 20meg {t_ripple})
Vground vss 0 0
Vmeter vdd vdd_ring 0

* control voltage held by a filter capacitor to vdd
* The 1 MOhm feed gives a 2 us time constant, so vctrl rides on vdd for the whole run.
Cvctrl vctrl vdd {2p*cap_scale}
Rvctrl vctrl vctrl_set {1meg*res_scale}
Vvctrl vctrl_set 0 {vdd-swing}

* static codes and enables
Vband0 band0 0 {vdd*bit0}
Vband1 band1 0 {vdd*bit1}
Vband2 band2 0 {vdd*bit2}
Ven en 0 {vdd}
Vsel sel 0 0
Vsel_b sel_b 0 {vdd}

* reference held low through a two-inverter driver
Vref ref_src 0 0
Nrd1_n ref_mid ref_src vss vss nmos_lvt l=20n nfin=2
Nrd1_p ref_mid ref_src vdd vdd pmos_lvt l=20n nfin=2
Nrd2_n ref_in ref_mid vss vss nmos_lvt l=20n nfin=4
Nrd2_p ref_in ref_mid vdd vdd pmos_lvt l=20n nfin=4
Cref_mid ref_mid vss {wire_cap}
Cref_in ref_in vss {wire_cap}

* bias and reference path
Xbias vctrl vbn band0 band1 band2 en vdd_ring vss replica_bias
Xref ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd vss ref_buffer
Cref_pfd_load ref_pfd vss 1f

* ring, stage 4 fed back crossed into the mux
Xmux s4n s4p ref_p ref_n sel sel_b s1p s1n vctrl vbn band0 band1 band2 vdd_ring vss mux_stage
Xstage2 s1p s1n s2p s2n vctrl vbn band0 band1 band2 vdd_ring vss delay_stage
Xstage3 s2p s2n s3p s3n vctrl vbn band0 band1 band2 vdd_ring vss delay_stage
Xstage4 s3p s3n s4p s4n vctrl vbn band0 band1 band2 vdd_ring vss delay_stage

* converters as in the whole loop
Xclk s4n s4p clk vdd vss ring_to_cmos
Xdet_ring s4n s4p det_ring vdd vss ring_to_cmos
Xdet_ref ref_p ref_n det_ref vdd vss ring_to_cmos
Xphase s1p s1n phase vdd vss ring_to_cmos
Xout s2p s2n out vdd vss ring_to_cmos

* start the ring off balance
.ic v(s1p)=0.7 v(s1n)=0.3

.option method=trap klu
.control
set noaskquit

let swing_mid = 0.40
let skip = 3
let cycles = 6
let failures = 0
let pushing_ripple_pct = 0
let power_ring_mw = -1
let period = 50e-9
let window_gain = sin(pi/8)/(pi/8)
alterparam ripple = 0.01
alterparam swing = $&swing_mid
let bands = vector(2)
let bands[0] = 7
let bands[1] = 0
let j = 0
while j < 2
  let b = bands[j]
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  let t_ripple = 3.5e-9
  alterparam t_ripple = $&t_ripple
  let tstop = t_ripple + period*13/16 + 1e-9
  reset
  tran 1p $&tstop 0 2p
  let vd = v(s4p) - v(s4n)
  let vnom = v(vdd)[0]
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  let t_e = -1
  let t_f = -1
  let r1 = skip
  let r2 = skip + cycles
  meas tran t_a when vd=0 rise=$&r1
  meas tran t_b when vd=0 rise=$&r2
  let f0 = cycles/(t_b - t_a)
  let n = floor(f0*period/8)
  let t1 = t_ripple + period*3/16
  let t2 = t_ripple + period*11/16
  let r3 = n + 1
  meas tran t_c when vd=0 rise=1 td=$&t1
  meas tran t_d when vd=0 rise=$&r3 td=$&t1
  meas tran t_e when vd=0 rise=1 td=$&t2
  meas tran t_f when vd=0 rise=$&r3 td=$&t2
  if t_f > 0
    let fmid = cycles/(t_b - t_a)
    let fcrest = n/(t_d - t_c)
    let ftrough = n/(t_f - t_e)
    let value = abs(fcrest - ftrough)/2/window_gain/fmid/(0.01/vnom)
    if b eq 7
      meas tran iring avg i(vmeter) from=$&t_a to=$&t_b
      let power_ring_mw = abs(iring)*vnom*1e3
      let value7 = fmid/1e9
      echo "fmid_b7_ghz = $&value7"
    end
  else
    let value = 1e3
    let failures = failures + 1
  end
  echo "pushing_ripple_b{$&b}_pct = $&value"
  if value > pushing_ripple_pct
    let pushing_ripple_pct = value
  end
  destroy all
  let j = j + 1
end
print pushing_ripple_pct power_ring_mw
print failures
.endc
.end
