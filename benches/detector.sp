* Sampling detector and output buffer testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/ring_to_cmos.sp
.include ../circuits/sampling_detector.sp
.include ../circuits/output_buffer.sp
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15e-15

* skew is how far the reference edge leads the ring edge, in ps
.param skew=0
.param period=250p edge=27p swing=0.38 ring_delay=100p
.param window_start=515p window_width=125p window_period=1n

* supplies, one per block for power
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* ring-level drivers
* A 1 kOhm source resistance stands in for the output of a ring stage, so it
* is not scaled with the passives.
Vring_p ring_p_src 0 pulse({vdd-swing} {vdd} {ring_delay} {edge} {edge} {period/2-edge} {period})
Vring_n ring_n_src 0 pulse({vdd} {vdd-swing} {ring_delay} {edge} {edge} {period/2-edge} {period})
Vref_p ref_p_src 0 pulse({vdd-swing} {vdd} {ring_delay-skew*1p} {edge} {edge} {period/2-edge} {period})
Vref_n ref_n_src 0 pulse({vdd} {vdd-swing} {ring_delay-skew*1p} {edge} {edge} {period/2-edge} {period})
Vclk_p clk_p_src 0 pulse({vdd-swing} {vdd} {ring_delay} {edge} {edge} {period/2-edge} {period})
Vclk_n clk_n_src 0 pulse({vdd} {vdd-swing} {ring_delay} {edge} {edge} {period/2-edge} {period})
Rring_p ring_p_src ring_p 1k
Rring_n ring_n_src ring_n 1k
Rref_p ref_p_src ref_p 1k
Rref_n ref_n_src ref_n 1k
Rclk_p clk_p_src clk_p 1k
Rclk_n clk_n_src clk_n 1k

* load every ring-level net as the mux input pair does
Cload_ring_p ring_p 0 0.5f
Cload_ring_n ring_n 0 0.5f
Cload_ref_p ref_p 0 0.5f
Cload_ref_n ref_n 0 0.5f
Cload_clk_p clk_p 0 0.5f
Cload_clk_n clk_n 0 0.5f

* drive the window through two inverters
* The window opens every fourth ring cycle rather than once a reference cycle
* to keep each trial short. Only the captured decision carries over.
Vwin win_src 0 pulse(0 {vdd} {window_start} 15p 15p {window_width} {window_period})
Nwin1_n win_mid win_src 0 0 nmos_lvt l=20n nfin=2
Nwin1_p win_mid win_src vdd vdd pmos_lvt l=20n nfin=2
Nwin2_n det_win win_mid 0 0 nmos_lvt l=20n nfin=2
Nwin2_p det_win win_mid vdd vdd pmos_lvt l=20n nfin=2

* blocks under test
Xdet ref_p ref_n ring_p ring_n det_win early vdd_det 0 sampling_detector
Xbuf clk_p clk_n clk_out vdd_buf 0 output_buffer

* load early with a logic input and clk_out with the clock tree root
Nearly_n early_b early 0 0 nmos_lvt l=20n nfin=1
Nearly_p early_b early vdd vdd pmos_lvt l=20n nfin=1
Cclk_out clk_out 0 20f

.option method=trap

.control
set fail = 0

* measure the output buffer at 4 GHz and the first decision
alterparam skew = -10
reset
tran 0.5p 2n 0 1p
let vsupply = v(vdd)[length(v(vdd))-1]
let level10 = 0.1 * vsupply
let level50 = 0.5 * vsupply
let level90 = 0.9 * vsupply
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
let up1 = -1
let up2 = -1
let down1 = -1
let supply = 1
let supply_det = 1
meas tran rise_start when v(clk_out)=$&level10 rise=5
meas tran rise_end when v(clk_out)=$&level90 rise=5
meas tran fall_start when v(clk_out)=$&level90 fall=5
meas tran fall_end when v(clk_out)=$&level10 fall=5
meas tran up1 when v(clk_out)=$&level50 rise=5
meas tran down1 when v(clk_out)=$&level50 fall=5
meas tran up2 when v(clk_out)=$&level50 rise=6
meas tran supply avg i(vbuf) from=1n to=2n
meas tran supply_det avg i(vdet) from=0.5n to=1.5n
if rise_start < 0 | rise_end < 0 | fall_start < 0 | fall_end < 0 | up1 < 0 | up2 < 0 | down1 < 0 | supply > 0 | supply_det > 0
  echo "error: output buffer measurement failed"
  set fail = 1
else
  let high_time = down1 - up1
  if high_time < 0
    let high_time = high_time + up2 - up1
  end
  let duty = 100 * high_time / (up2 - up1)
  let rise = 1e12 * (rise_end - rise_start)
  let fall = 1e12 * (fall_end - fall_start)
  let power_buffer = -1e3 * supply * vsupply
  let power_det = -1e3 * supply_det * vsupply
  echo "duty_pct = $&duty"
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
  echo "power_buffer_mw = $&power_buffer"
  echo "power_detector_mw = $&power_det"
end

* sweep the skew coarsely, then bisect the first flip of early
* Each trial samples early after two identical windows. A decision that
* differs between them or sits away from the rails counts as unsteady.
set lo = -100
set hi = 100
set flipped = 0
set unsteady_min = 100
set unsteady_max = -100
let trial = 0
set trial = 0
while $trial < 17
  if $trial = 9
    if $lo = -100 | $hi = 100
      break
    end
  end
  if $trial < 9
    let skew_now = -10 + 2.5 * $trial
  else
    let skew_now = ($lo + $hi) / 2
  end
  set skew_now = "$&skew_now"
  if $trial > 0
    alterparam skew = $skew_now
    reset
    tran 0.5p 2n 0 1p
  end
  let first = -1
  let second = -1
  let tend = time[length(time)-1]
  meas tran first find v(early) at=950p
  meas tran second find v(early) at=1950p
  let vsupply = v(vdd)[length(v(vdd))-1]
  if first < 0 | second < 0 | tend < 1.99n
    echo "error: trial at skew $skew_now ps did not finish"
    set fail = 1
  end
  let decision = 2
  if first > 0.9 * vsupply & second > 0.9 * vsupply
    let decision = 1
  end
  if first < 0.1 * vsupply & second < 0.1 * vsupply
    let decision = 0
  end
  set decision = "$&decision"
  echo "trial $trial: skew $skew_now ps, early $&first V then $&second V, decision $decision"
  if $decision = 2
    if $skew_now < $unsteady_min
      set unsteady_min = $skew_now
    end
    if $skew_now > $unsteady_max
      set unsteady_max = $skew_now
    end
  end
  if $trial < 9
    if $decision = 1
      if $flipped = 0
        set lo = $skew_now
      else
        echo "error: early returns high at skew $skew_now ps after the flip"
        set fail = 1
      end
    else
      if $flipped = 0
        set hi = $skew_now
        set flipped = 1
      end
    end
  else
    if $decision = 1
      set lo = $skew_now
    else
      set hi = $skew_now
    end
  end
  destroy all
  let trial = $trial + 1
  set trial = "$&trial"
end

* report the switching point and the undecided range
* A decision that never changes is a figure, not a failed run, so its row reads it.
if $lo = -100 | $hi = 100
  echo "decision_flips = 0"
  echo "early does not flip between -10 and 10 ps, so no offset is given"
else
  echo "decision_flips = 1"
  let offset = ($lo + $hi) / 2
  let resolution = $hi - $lo
  if $unsteady_max > -100
    let span = $unsteady_max - $unsteady_min
    if span > resolution
      let resolution = span
    end
  end
  if $fail = 0
    echo "offset_ps = $&offset"
    echo "resolution_ps = $&resolution"
  end
end
if $fail = 1
  echo "error: detector bench failed"
end
.endc
.end
