* Charge pump and PFD testbench
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp
.include ../circuits/loop_filter.sp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
* vdd, res_scale, cap_scale and wire_cap come from the corner's header, so the deck sets none of them

* run settings, changed between analyses by the control block
.param tref=1n tfb=1n period=4n win=0.5714 rforce=1m rst_end=0.1n
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
.param h0=0 h1=0 h0_next=0 h1_next=0 hold_end=1

* supply
Vdd vdd 0 {vdd}

* reference and feedback edges through two-inverter drivers
Vref ref_src 0 pulse(0 {vdd} {tref} 15p 15p {period/2} {period})
Vfb fb_src 0 pulse(0 {vdd} {tfb} 15p 15p {period/2} {period})
Nrd1n ref_mid ref_src 0 0 nmos_lvt l=20n nfin=2
Nrd1p ref_mid ref_src vdd vdd pmos_lvt l=20n nfin=2
Nrd2n ref ref_mid 0 0 nmos_lvt l=20n nfin=2
Nrd2p ref ref_mid vdd vdd pmos_lvt l=20n nfin=2
Nfd1n fb_mid fb_src 0 0 nmos_lvt l=20n nfin=2
Nfd1p fb_mid fb_src vdd vdd pmos_lvt l=20n nfin=2
Nfd2n fb fb_mid 0 0 nmos_lvt l=20n nfin=2
Nfd2p fb fb_mid vdd vdd pmos_lvt l=20n nfin=2

* hold the detector reset through the operating point, so it starts idle
Vrst rst 0 pwl(0 {vdd} {rst_end} {vdd} {rst_end+15p} 0)

* trim and hold codes
Vt0 trim0 0 {b0*vdd}
Vt1 trim1 0 {b1*vdd}
Vt2 trim2 0 {b2*vdd}
Vt3 trim3 0 {b3*vdd}
Vt4 trim4 0 {b4*vdd}
Vt5 trim5 0 {b5*vdd}
Vt6 trim6 0 {b6*vdd}
Vh0 hold0 0 pwl(0 {h0*vdd} {hold_end} {h0*vdd} {hold_end+15p} {h0_next*vdd})
Vh1 hold1 0 pwl(0 {h1*vdd} {hold_end} {h1*vdd} {hold_end+15p} {h1_next*vdd})

* detector, pump and filter as in the loop
Xpfd ref fb rst up up_b dn dn_b vdd 0 pfd
Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump
Xfilter pump_out vctrl vdd 0 loop_filter

* force the pump output for current and charge runs, open otherwise
Rforce pump_out force {rforce}
Vforce force 0 {vdd*(1-win)}

.option method=trap
.control
let failures = 0
set failures = "$&failures"
let supply = @vdd[dc]
set supply = "$&supply"

* measure pump currents with one lone edge latching up or dn, output forced
echo "step: pump currents across the window at code 64"
* The forced levels are shares of vdd below vdd, as the ladder makes them: mid-window, the fast
* end, two points between, and the slow end.
alterparam period=100n
foreach w 0.5714 0.6286 0.6 0.53 0.4898
  alterparam win=$w
  alterparam tref=0.2n
  alterparam tfb=1u
  reset
  tran 1p 1.5n
  let iup = 1e30
  meas tran iup avg i(vforce) from=1n to=1.5n
  if iup > 1e29
    let failures = $failures + 1
    set failures = "$&failures"
  end
  set iup_now = "$&iup"
  alterparam tref=1u
  alterparam tfb=0.2n
  reset
  tran 1p 1.5n
  let idn = 1e30
  meas tran idn avg i(vforce) from=1n to=1.5n
  if idn > 1e29
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let ratio = (0 - $iup_now) / idn
  if $w = 0.5714
    let idn_ua = idn * 1e6
    let iup_ua_code64 = (0 - $iup_now) * 1e6
    echo "idn_ua = $&idn_ua"
    echo "iup_ua_code64 = $&iup_ua_code64"
    echo "trim_mid_ratio = $&ratio"
    set ratio_mid = "$&ratio"
    set idn_mid = "$&idn"
    set worst = 0
  else
    let deviation = abs(ratio / $ratio_mid - 1) * 100
    let worst = max($worst, deviation)
    set worst = "$&worst"
    echo "  vctrl at $w vdd below vdd: up/down ratio $&ratio"
  end
end
echo "mismatch_pct = $worst"
alterparam win=0.5714

* measure the trim range at mid-window
echo "step: trim range"
foreach code 0 127
  if $code = 0
    alterparam b6=0
  else
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam b6=1
  end
  alterparam tref=0.2n
  alterparam tfb=1u
  reset
  tran 1p 1.5n
  let iup = 1e30
  meas tran iup avg i(vforce) from=1n to=1.5n
  if iup > 1e29
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let iup_ua = -iup * 1e6
  let ratio = -iup / $idn_mid
  echo "iup_ua_code$code = $&iup_ua"
  if $code = 0
    echo "trim_min_ratio = $&ratio"
  else
    echo "trim_max_ratio = $&ratio"
  end
end
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0

* read the held levels with the output open
echo "step: hold levels"
alterparam rforce=1e12
alterparam tref=1u
alterparam tfb=1u
foreach code 1 2 3
  if $code = 1
    alterparam h0=1
    alterparam h1=0
  end
  if $code = 2
    alterparam h0=0
    alterparam h1=1
  end
  if $code = 3
    alterparam h0=1
    alterparam h1=1
  end
  reset
  op
  let level = v(vctrl) - $supply
  if $code = 1
    echo "hold_mid_v = $&level"
    set mid_level = "$&level"
  end
  if $code = 2
    echo "hold_slow_v = $&level"
    set slow_level = "$&level"
  end
  if $code = 3
    echo "hold_fast_v = $&level"
  end
end

* time a hold step from the fast end to the slow end
echo "step: hold settling"
alterparam hold_end=1n
alterparam h0_next=0
alterparam h1_next=1
alterparam rst_end=1u
reset
tran 20p 200n
let target = $supply + $slow_level - 1m
let settle = 1e30
meas tran settle when v(vctrl)=target cross=1
if settle > 1e29
  let failures = $failures + 1
  set failures = "$&failures"
end
let hold_settle_ns = (settle - 1n) * 1e9
echo "hold_settle_ns = $&hold_settle_ns"

* latch up, then dn, on from mid-window and read where the clamps stop vctrl
* The largest trim code gives the largest up current.
echo "step: clamps"
alterparam h0=1
alterparam h1=0
alterparam h0_next=0
alterparam h1_next=0
alterparam hold_end=0.1n
alterparam rst_end=0.1n
foreach side 1 2
  if $side = 1
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam tref=0.2n
    alterparam tfb=1u
  else
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
    alterparam b5=0
    alterparam tref=1u
    alterparam tfb=0.2n
  end
  reset
  tran 5p 60n
  let level = 1e30
  meas tran level avg v(vctrl) from=50n to=60n
  if level > 1e29
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let level = level - $supply
  if $side = 1
    echo "clamp_fast_v = $&level"
  else
    echo "clamp_slow_v = $&level"
  end
end

* latch up on while vctrl is held at mid-window and check that vctrl stays put
echo "step: hold against a latched up"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam h0=1
alterparam hold_end=1
alterparam tref=0.2n
alterparam tfb=1u
reset
tran 5p 20n
let drift = 1e30
meas tran drift find v(vctrl) at=20n
if drift > 1e29
  let failures = $failures + 1
  set failures = "$&failures"
end
let hold_disturb_mv = (drift - $supply - $mid_level) * 1e3
echo "hold_disturb_mv = $&hold_disturb_mv"
alterparam h0=0

* step the phase offset through zero, output forced at mid-window
* Offsets are fb against ref, so a positive offset is ref leading and must pull charge out.
echo "step: dead zone"
alterparam rforce=1m
alterparam period=4n
alterparam tref=1n
let half = $supply / 2
set half = "$&half"
set index = 0
foreach offset -10 -5 -2 0 2 5 10
  let next = $index + 1
  set index = "$&next"
  let start = 1n + $offset * 1p
  alterparam tfb=$&start
  reset
  tran 1p 8n
  let charge = 1e30
  meas tran charge integ i(vforce) from=4n to=8n
  if charge > 1e29
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let charge_fc = charge * 1e15
  echo "  offset $offset ps: net charge $&charge_fc fC"
  set charge_$index = "$&charge_fc"
  if $offset = 0
    let width_up = 1e30
    let width_dn = 1e30
    let skew_up = 1e30
    let skew_dn = 1e30
    let supply_current = 1e30
    meas tran width_up trig v(up) val=$half rise=1 td=4.5n targ v(up) val=$half fall=1 td=4.5n
    meas tran width_dn trig v(dn) val=$half rise=1 td=4.5n targ v(dn) val=$half fall=1 td=4.5n
    meas tran skew_up trig v(up) val=$half rise=1 td=4.5n targ v(up_b) val=$half fall=1 td=4.5n
    meas tran skew_dn trig v(dn) val=$half rise=1 td=4.5n targ v(dn_b) val=$half fall=1 td=4.5n
    meas tran supply_current avg i(vdd) from=4n to=8n
    if width_up > 1e29 | width_dn > 1e29 | skew_up > 1e29 | skew_dn > 1e29 | supply_current > 1e29
      let failures = $failures + 1
      set failures = "$&failures"
    end
    let t_rst_ps = min(width_up, width_dn) * 1e12
    let up_width_ps = width_up * 1e12
    let dn_width_ps = width_dn * 1e12
    let skew_ps = max(abs(skew_up), abs(skew_dn)) * 1e12
    let power_mw = -supply_current * $supply * 1e3
    echo "t_rst_ps = $&t_rst_ps"
    echo "up_width_ps = $&up_width_ps"
    echo "dn_width_ps = $&dn_width_ps"
    echo "skew_ps = $&skew_ps"
    echo "power_mw = $&power_mw"
  end
end

* check that the net charge falls monotonically as ref leads
let monotonic = 1
if $charge_2 >= $charge_1
  let monotonic = 0
end
if $charge_3 >= $charge_2
  let monotonic = 0
end
if $charge_4 >= $charge_3
  let monotonic = 0
end
if $charge_5 >= $charge_4
  let monotonic = 0
end
if $charge_6 >= $charge_5
  let monotonic = 0
end
if $charge_7 >= $charge_6
  let monotonic = 0
end
let deadzone_gain_ua = ($charge_1 - $charge_7) / 20 * 1e3
echo "deadzone_monotonic = $&monotonic"
echo "deadzone_gain_ua = $&deadzone_gain_ua"
echo "measure_failures = $failures"
.endc
.end
