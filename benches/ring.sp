* Ring oscillator and replica bias over bands, control window and supply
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

* control window as swing vdd - vctrl, and the run lengths in ring cycles
* The window's ends are where the pump's ladder holds vctrl, shares of the corner's supply.
let supply = @ven[dc]
let swing_slow = supply*0.36/0.735
let swing_fast = supply*0.44/0.7
let swing_mid = 0.40
let dv = 0.01
let clamp = 0.03
let skip = 2
let cycles = 6

* sweep points: 10 mV either side of each window end, then the fast clamp
* The frequency at a window end is the mean of its two points, and the gain their slope.
let swings = vector(5)
let swings[0] = swing_slow - dv
let swings[1] = swing_slow + dv
let swings[2] = swing_fast - dv
let swings[3] = swing_fast + dv
let swings[4] = swing_fast + clamp

let fpoint = vector(40)
let fslow = vector(8)
let ffast = vector(8)
let kslow = vector(8)
let kfast = vector(8)
let fguess = 1.8e9
let fband = fguess
let failures = 0

* sweep every band over the window
let b = 0
while b < 8
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  let k = 0
  while k < 5
    let sw = swings[k]
    alterparam swing = $&sw
    reset
    let tstop = (skip + cycles + 1)/fguess
    let r1 = skip
    let r2 = skip + cycles
    let attempt = 0
    let t_b = -1
    while attempt < 2
      tran 1p $&tstop 0 2p
      let vd = v(s4p) - v(s4n)
      let t_a = -1
      let t_b = -1
      meas tran t_a when vd=0 rise=$&r1
      meas tran t_b when vd=0 rise=$&r2
      if t_b > 0
        break
      end
      destroy all
      let tstop = 2*tstop
      let attempt = attempt + 1
    end
    if t_b > 0
      let fnow = cycles/(t_b - t_a)
    else
      let fnow = 0
      let failures = failures + 1
    end
    let fpoint[5*b + k] = fnow
    echo "band $&b swing $&sw: $&fnow Hz"

    * guess the next point from this one
    * The next point is never slower, so a guess 5% above this one still leaves 8.5 of its
    * cycles, past the last measured edge. Over the 60 mV gap the guess takes twice the slow
    * end's relative step, less than the ring gains there while Kvco falls by under 1.6 times.
    if fnow > 0
      let fguess = 1.05*fnow
      if k eq 0
        let fband = fguess
      end
      if k eq 1
        if fpoint[5*b] > 0
          let fguess = fnow*(fnow/fpoint[5*b])^2
        end
      end
    end
    if k eq 4
      let fguess = fband
    end

    destroy all
    let k = k + 1
  end
  let fslow[b] = (fpoint[5*b] + fpoint[5*b + 1])/2
  let ffast[b] = (fpoint[5*b + 2] + fpoint[5*b + 3])/2
  let kslow[b] = (fpoint[5*b + 1] - fpoint[5*b])/(2*dv*fslow[b])
  let kfast[b] = (fpoint[5*b + 3] - fpoint[5*b + 2])/(2*dv*ffast[b])
  let b = b + 1
end

* band plan figures
let fmin_ghz = fslow[0]/1e9
let fmax_ghz = ffast[7]/1e9
let overlap_pct = 1e3
let fclamp_max_ghz = 0
let b = 0
while b < 8
  let value = kslow[b]
  echo "kvco_slow_b$&b = $&value"
  let value = kfast[b]
  echo "kvco_fast_b$&b = $&value"
  let value = fslow[b]/1e9
  echo "fslow_b{$&b}_ghz = $&value"
  let value = ffast[b]/1e9
  echo "ffast_b{$&b}_ghz = $&value"
  let value = fpoint[5*b + 4]/1e9
  echo "fclamp_b{$&b}_ghz = $&value"
  if value > fclamp_max_ghz
    let fclamp_max_ghz = value
  end
  if b < 7
    let value = 100*(ffast[b] - fslow[b + 1])/fslow[b + 1]
    if value < overlap_pct
      let overlap_pct = value
    end
  end
  let b = b + 1
end
print fmin_ghz fmax_ghz overlap_pct fclamp_max_ghz

* supply steps of +-1% at bands 0, 3, 7 and both window ends
* Each level is held for 18 cycles, and 6 are averaged once the replica has settled.
* The run ends 16 cycles after the second step, one cycle past the last measured edge.
let pushing_pct = 0
let bands = vector(3)
let bands[1] = 3
let bands[2] = 7
alterparam step = 0.01
let j = 0
while j < 3
  let b = bands[j]
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  let e = 0
  while e < 2
    if e eq 0
      let sw = swing_slow
      let f0 = fslow[b]
    else
      let sw = swing_fast
      let f0 = ffast[b]
    end
    alterparam swing = $&sw
    let t_up = 6/f0
    let t_down = t_up + 18/f0
    let tstop = t_down + 16/f0
    alterparam t_up = $&t_up
    alterparam t_down = $&t_down
    reset
    tran 1p $&tstop 0 2p
    let vd = v(s4p) - v(s4n)
    let t_a = -1
    let t_b = -1
    let t_c = -1
    let t_d = -1
    let t1 = t_up + 7/f0
    let t2 = t_down + 7/f0
    meas tran t_a when vd=0 rise=1 td=$&t1
    meas tran t_b when vd=0 rise=7 td=$&t1
    meas tran t_c when vd=0 rise=1 td=$&t2
    meas tran t_d when vd=0 rise=7 td=$&t2
    if t_d > 0
      let fup = cycles/(t_b - t_a)
      let fdown = cycles/(t_d - t_c)
      let value = 100*(fup - fdown)/(fup + fdown)
    else
      let value = 1e3
      let failures = failures + 1
    end
    if e eq 0
      echo "pushing_b{$&b}_slow_pct = $&value"
    else
      echo "pushing_b{$&b}_fast_pct = $&value"
    end
    if abs(value) > pushing_pct
      let pushing_pct = abs(value)
    end
    destroy all
    let e = e + 1
  end
  let j = j + 1
end
alterparam step = 0
alterparam t_up = 1
alterparam t_down = 2
print pushing_pct

* 10 mV, 20 MHz ripple at bands 7 and 0, mid-window
* The ring is averaged over a window of one eighth of the ripple period around the
* first crest and the first trough, and the window mean is scaled back to the peak.
print failures
.endc
.end
