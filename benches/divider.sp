* Divider count range and enable timing
.include ../circuits/ring_to_cmos.sp
.include ../circuits/divider.sp
.include ../circuits/pfd.sp
.include ../circuits/select_logic.sp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15e-15
.param fclk=4e9 n16=1 swing=0.38 tedge=15p
.param ten={3.5/fclk+25p}
.option method=trap klu rshunt=1e9

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* ring-level clock through a converter, as the counter sees it in the loop
Vring_p ring_p vss pulse({vdd-swing} {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vring_n ring_n vss pulse({vdd} {vdd-swing} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Xclk ring_p ring_n clk vdd vss ring_to_cmos

* enable released between clock edges, ratio 16 or 12
Ven en vss pwl(0 0 {ten-10p} 0 {ten+10p} {vdd})
Vnsel0 nsel0 vss 0
Vnsel1 nsel1 vss {vdd*n16}

Xdiv clk nsel0 nsel1 en tc fb vdd vss divider

* loads: PFD feedback input and the select logic with its window closed
Vref ref vss 0
Xpfd ref fb vss up up_b dn dn_b vdd vss pfd
Xsel tc vss vdd vdd sel sel_b det_win vdd vss select_logic

.control
* Step the clock up in 1.5 GHz steps and stop at the first miscount. With KLU and a
* 2 ps maximum step the sweep takes half the CPU of a 1 ps step, and the delays move
* by under 0.2 ps.
* Two counts a point are checked: the first after the enable and one whole count, which
* visits every state again. Later counts repeat the second to within 0.001 ps.
set fsteps = ( 4e9 5.5e9 7e9 8.5e9 )
let counts = 2
foreach n 16 12
  if $n = 16
    alterparam n16=1
  else
    alterparam n16=0
  end
  set fmax = 0
  set alive = 1
  foreach f $fsteps
    if $alive = 1
      alterparam fclk=$f
      reset
      let tstop = (4.5 + counts*$n + 1)/$f
      tran 1p $&tstop 0 2p uic
      let vh = mean(v(vdd))/2
      let ten = 3.5/$f + 25e-12
      let period = 1/$f
      let good = 1
      let p = 1
      while p <= counts
        let k = p*$n
        let tck = -1
        let tfb = -1
        meas tran tck when v(clk)=$&vh rise=$&k td=$&ten
        meas tran tfb when v(fb)=$&vh rise=$&p td=$&ten
        let dly = tfb - tck
        if tck lt 0 | tfb lt 0 | dly lt 0 | dly gt period/2
          let good = 0
        end
        if p = 1
          let tck1 = -1
          meas tran tck1 when v(clk)=$&vh rise=1 td=$&ten
          let first = floor((tfb - tck1)/period + 0.5) + 1
        end
        let p = p + 1
      end
      echo "step: N = $n, f = $f Hz, counted right = $&good, first fb after $&first cycles"
      if good = 1
        set fmax = $f
      else
        set alive = 0
      end
      if $f = 4e9
        let tcr = -1
        let tcf = -1
        let tckr = -1
        let tckf = -1
        let kr = 2*$n - 1
        let kf = 2*$n
        meas tran tckr when v(clk)=$&vh rise=$&kr td=$&ten
        meas tran tckf when v(clk)=$&vh rise=$&kf td=$&ten
        meas tran tcr when v(tc)=$&vh rise=2 td=$&ten
        meas tran tcf when v(tc)=$&vh fall=2 td=$&ten
        let ok4 = tcr gt 0 & tcf gt 0 & tckr gt 0 & tckf gt 0
        if ok4 = 0
          echo "error: tc timing measurement failed at N = $n"
        end
        let tc_rise_ps = (tcr - tckr)*1e12
        let tc_fall_ps = (tcf - tckf)*1e12
        let fb_delay_ps = dly*1e12
        echo "tc_rise_n{$n}_ps = $&tc_rise_ps"
        echo "tc_fall_n{$n}_ps = $&tc_fall_ps"
        echo "fb_delay_n{$n}_ps = $&fb_delay_ps"
        echo "en_first_fb_n{$n}_cycles = $&first"
      end
    end
  end
  let fmax_ghz = $fmax/1e9
  echo "fmax_n{$n}_ghz = $&fmax_ghz"
  set fmax$n = $fmax
end
if $fmax16 lt $fmax12
  let divider_fmax_ghz = $fmax16/1e9
else
  let divider_fmax_ghz = $fmax12/1e9
end
echo "divider_fmax_ghz = $&divider_fmax_ghz"
.endc
.end
