# cistern-edge design

cistern-edge is a multiplying DLL. A four-stage differential ring with symmetric loads runs at N
times the 250 MHz reference, and once every N ring cycles its first stage, a mux, takes the
reference edge in place of its own. The ring's phase error is cleared at each reference edge, so
the loop only trims the ring's frequency until N ring periods fill one reference period. A
tri-state PFD compares the reference with the ring edge that the reference replaces, and a
current-steering pump and a passive filter move vctrl, the gate voltage of the ring's loads.

The static error of the injected edge is removed where it is made. A detector at the mux races the
reference pair's input against the ring pair's input through two identical converters into an
arbiter, and the logic moves the pump's up-current trim until the decision dithers. The trim sets
how far the PFD sits from zero in lock, and so where the injected edge lands against the ring's own.

Every figure in this file names its run and says whether it comes from the schematic or the model.
Nothing here comes from an extracted layout, because no block is drawn yet.

## Blocks

Each block is one subcircuit under circuits/, of ASAP7 FinFETs, ideal resistors and capacitors
(written with res_scale and cap_scale) and a {wire_cap} load on every net it drives.
scripts/check_netlists.py holds them to these rules and to the port order below.
circuits/mdll_core.sp connects them.

| Block | Ports | Devices | Function |
|---|---|---|---|
| ref_buffer | ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd vss | 59 and a converter | CMOS reference to ring levels through a copy of delay_stage. ref_pfd comes through a converter and a copy of the divider's fb gates. |
| mux_stage | in_p in_n ref_p ref_n sel sel_b out_p out_n vctrl vbn band0 band1 band2 vdd vss | 41 | First ring stage. Two equal pairs share the loads, and sel steers the tail to the reference pair. |
| delay_stage | in_p in_n out_p out_n vctrl vbn band0 band1 band2 vdd vss | 38 | Symmetric-load stage, used three times. The band bits switch binary load and tail segments. |
| replica_bias | vctrl vbn band0 band1 band2 en vdd vss | 37 | One-third-scale half stage and an amplifier that sets vbn so the low level equals vctrl, with start-up. |
| ring_to_cmos | in_p in_n out vdd vss | 22 | Two mirror amplifiers with swapped inputs, restoring inverters and a weak latch. No bias. |
| divider | clk nsel0 nsel1 en tc fb vdd vss | 153 | Johnson counter of TSPC flip-flops whose entry stage sets N = 16, 14 or 12. fb is the replaced clk edge gated by tc. |
| select_logic | tc ph_a ph_b inj_en sel sel_b det_win vdd vss | 28 | Latches tc and inj_en between windows and gates the stage-1 phases into sel, sel_b and det_win. |
| pfd | ref fb rst up up_b dn dn_b vdd vss | 74 | Tri-state PFD with NAND reset, a reset delay of 45 to 79 ps over corners, and a reset input. |
| charge_pump | up up_b dn dn_b trim0..trim6 hold0 hold1 out vdd vss | 82 | Current steering with a dummy-node buffer, 7-bit up-current trim, servo, hold ladder and clamps. |
| loop_filter | in out vdd vss | 0 | C1 = 2.2 pF to vdd, then 2 kΩ and 0.4 pF to vdd (ripple pole 199 MHz at tt). |
| sampling_detector | ref_p ref_n ring_p ring_n det_win early vdd vss | 43 and two converters | Two converters race into a NAND arbiter with a metastability filter. A flip-flop holds the decision. |
| output_buffer | in_p in_n clk_out vdd vss | 4 and a converter | Converter and two inverters into the 20 fF clock-tree load. |

Both select phases come from stage 1 (ph_a from s1n/s1p, ph_b from s1p/s1n), whose CMOS copy is
high from about T/4 before to T/4 after the replaced edge at the mux input.

| Control | Meaning |
|---|---|
| band2..band0 | Ring band, 0 slowest. |
| trim6..trim0 | Up current = down current × (0.70 + 0.75 × code / 127). |
| nsel1 nsel0 | 00: N = 12. 01: N = 14. 10 and 11: N = 16. |
| hold1 hold0 | 00: the pump drives vctrl. 01: vctrl held at mid-window. 10: held at the slow end. 11: held at the fast end. |
| pfd_rst | High holds both PFD flip-flops reset. |
| div_en, inj_en, bias_en | Divider run, injection enable, bias enable. |

## Changes from the plan

- **Control window.** The window is vctrl = vdd − 0.44 V (fast end) to vdd − 0.36 V (slow end),
  20 mV lower than planned. On the planned window Kvco,rel varied 1.6 times at ff, at the budget's
  limit. The pump's hold taps and clamps moved with it (clamps at vdd − 0.466 V and vdd − 0.334 V).
- **PFD reference path.** The plan gave the PFD a CMOS copy of the reference. That copy reaches the
  PFD about 100 ps before the injected edge reaches the mux, measured against fb, which is four
  times the trim's reach. ref_pfd now passes through a converter and a copy of the divider's fb
  gates, so the PFD compares two edges that took equal paths. The remaining design offset was
  −4.2 ps in the loop bench's first run at tt, N = 16 (schematic).
- **PFD reset input.** pfd_rst holds the PFD reset until the reference edge that restarts the
  divider has passed, so a lone reference edge cannot leave UP set when the loop closes.
- **Two-bit hold.** hold selects run, mid-window, slow end or fast end, so the band search's last
  count can be made at either end of the window.
- **Divider.** A Johnson counter of nine TSPC flip-flops replaces a binary counter. Its timing path
  has no logic, and it counted right to 8.5 GHz at tt (divider bench).
- **Band switching.** Band segments are switched at their load sources and tails rather than at
  their gates, so no switch sits between a diode load's gate and drain.
- **Passive spread.** R and C move together by 20% at the corners, so the ripple pole moves from
  199 MHz at tt to 138 MHz at ss and 311 MHz at ff, outside the plan's 150 to 250 MHz. At 138 MHz
  the lag at 10 MHz is 4.1°.
- **Hold levels follow vdd.** The hold and clamp ladder divides vdd, so at ss and ff its taps sit
  up to 19 mV from the vdd-referred window. A tracking reference was not built.

## Block bench figures

All figures below are from the schematic. The ring, ripple and divider benches are run by
`signoff run` at every corner, and the README's table gives their rows. The pump and detector
benches carry no row yet, so signoff does not run them, and their figures come from their own runs
(`make pump CORNER=tt`, `make detector CORNER=tt`, and the same decks with the ss and ff corner
headers before the control window moved).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest frequency, band 0 slow end (GHz) | 2.570 | 2.303 | 2.810 | ring bench, first full sign-off run |
| Highest frequency, band 7 fast end (GHz) | 5.283 | 4.546 | 5.802 | ring bench, first full sign-off run |
| Least band overlap (%) | 27.0 | 18.7 | 31.1 | ring bench, first full sign-off run |
| Fastest band at the fast clamp (GHz) | 5.744 | 4.894 | 6.338 | ring bench, first full sign-off run |
| Pushing under 10 mV at 20 MHz (%/%) | 0.027 | | | ripple bench, make ripple CORNER=tt |
| Ring and replica power, band 7 mid-window (mW) | 0.60 | | | ripple bench, make ripple CORNER=tt |
| Highest divider input counted right (GHz) | 8.5 | | | divider bench, make divider CORNER=tt (top step of the sweep) |
| Pump down current (µA) | 39.9 | 38.7 | 47.2 | pump bench |
| Up/down ratio at codes 0, 64, 127 | 0.705, 1.080, 1.446 | 0.707, 1.081, 1.444 | 0.704, 1.079, 1.445 | pump bench |
| Up/down drift over the window at code 64 (%) | 0.02 | 0.70 | 0.04 | pump bench (ss and ff on the earlier window) |
| PFD reset delay (ps) | 57.5 | 79.1 | 45.0 | pump bench |
| Held vctrl at mid, slow end, fast end (V below vdd) | 0.400, 0.360, 0.440 | | | pump bench |
| Clamps, fast and slow (V below vdd) | 0.468, 0.329 | | | pump bench |
| Detector offset (ps) | −0.005 | −0.015 | −0.005 | detector bench |
| Output buffer duty cycle (%) and rise time (ps), 20 fF | 50.5, 9.8 | 50.8, 14.3 | 50.5, 7.6 | detector bench |

The detector's mismatch was estimated outside CI by a run of 20 fixed seeds at tt, with every
device's threshold offset drawn from 15 mV/√nfin through delvtrand: 3σ is 3.5 ps, almost all from
the converters' first amplifiers. The injection bench, not built yet, is where this becomes a row.

## Loop gain

The loop gain per reference cycle is g = Kvco,rel · Icp / (C1 · fref). The table takes Kvco,rel
from the ring bench over every band and both window ends, and the down current from the pump bench,
both on the schematic at each corner, with C1 = 2.2 pF scaled by cap_scale.

| Corner | Kvco,rel (1/V) | Down current (µA) | C1 (pF) | g |
|---|---|---|---|---|
| tt | 2.98 to 4.90 | 39.7 | 2.2 | 0.215 to 0.354 |
| ss | 2.53 to 3.71 | 38.7 | 2.64 | 0.148 to 0.217 |
| ff | 3.17 to 5.41 | 47.2 | 1.76 | 0.340 to 0.581 |

The up current is 0.70 to 1.45 times the down current, and the gain for an early reference scales
with it. At ff the slow end of band 0 exceeds the plan's upper bound of 0.5. A fixed Icp/C1 cannot
hold both bounds, because the spread from ss to ff is 3.9 times against the 3.6 times that the
bounds allow. The loop stays stable (a sampled first-order loop is stable below g = 2), and the
waits of the logic are sized for g_min = 0.14, which holds. The miss is listed in signoff/pending.
The loop bench reads g from the decay of the PFD error after a 20 ps reference step.

## Whole loop

The loop bench finds each ratio's band and vctrl from its own ring runs at the window ends, then a
short run up to the first fb edge gives the PFD's reset delay and the path offset between the PFD
and the mux, from which it sets the trim code. The main run releases the divider and the PFD reset
just after a reference edge and places the next reference edge 10 ps after the first fb edge.

In the second full sign-off run (schematic, 15 settling cycles) no ratio met the lock criterion at
any corner, so lock_typical, lock_corners and the spur are listed in signoff/pending. At tt the
loop settles the right way with a gain of about 0.22 a cycle, but it starts about 70 ps out,
because charging the ring from zero kicks vctrl up by about 8 mV (doc/lock_n16.png). The trim codes
that the bench chose were 65 and 66 at tt, from path offsets of −4.4 to −4.9 ps. Power at 4 GHz,
tt, is 1.09 mW with the output buffer. The response to the 20 ps step alternates in sign
(+25, −11, +5 ps at tt, N = 16), so the plan's reading of g as 1 − e[n+1]/e[n] gives 1.2 to 1.4 and
does not describe it. The model comparison, not built yet, needs the injected loop's own form.

## Run time of the whole loop

A 20 ns run of the whole core at tt (N = 16, band 4, 1 ps maximum step) took 20077 time points,
62227 Newton iterations and 384 s of CPU time in ngspice 45 on one thread, while other runs shared
the machine. That is about 19 s of CPU a nanosecond, for about 800 transistors.

The loop bench first ran 25 reference cycles a ratio (100 ns). In a full sign-off run on 8 cores,
with the three corners' nine loop runs and the other benches side by side, each loop run had used
31 minutes of CPU and had not finished when the bench's 60-minute limit stopped it. The runs now
last 19 reference cycles (15 to settle, 4 after the step), and the bench's limit is 85 minutes. In
the second full sign-off run each such run took 2365 to 2555 s of CPU (about 41 minutes), so a
corner passes the plan's 30 minutes for a whole-transistor corner even on free cores, and the whole
sign-off run took 57 minutes. The
plan's two-run substitute (a settling run with a behavioural ring and divider, and ten cycles on
transistors alone) is not built yet and is listed in signoff/pending.
