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
| ref_buffer | ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd vss | 59, two RC filters and a converter | CMOS reference to ring levels through a stage with delay_stage's loads and tail, biased from filtered copies of vctrl and vbn. ref_pfd comes through a converter and a copy of the divider's fb gates. |
| mux_stage | in_p in_n ref_p ref_n sel sel_b out_p out_n vctrl vbn band0 band1 band2 vdd vss | 42 | First ring stage. A ring pair and a light reference pair share the loads. sel steers the tail to the reference pair, less a small share that stays on the ring pair. |
| delay_stage | in_p in_n out_p out_n vctrl vbn band0 band1 band2 vdd vss | 38 | Symmetric-load stage, used three times. The band bits switch binary load and tail segments. |
| replica_bias | vctrl vbn band0 band1 band2 en vdd vss | 37 | One-third-scale half stage and an amplifier that sets vbn so the low level equals vctrl, with start-up. |
| ring_to_cmos | in_p in_n out vdd vss | 22 | Two mirror amplifiers with swapped inputs, restoring inverters and a weak latch. No bias. |
| divider | clk nsel0 nsel1 en tc fb vdd vss | 153 | Johnson counter of TSPC flip-flops whose entry stage sets N = 16, 14 or 12. fb is the replaced clk edge gated by tc. |
| select_logic | tc ph_a ph_b inj_en sel sel_b det_win vdd vss | 28 | Latches tc and inj_en between windows and gates the stage-1 phases into sel, sel_b and det_win. |
| pfd | ref fb rst up up_b dn dn_b vdd vss | 74 | Tri-state PFD with NAND reset, a reset delay of 45 to 79 ps over corners, and a reset input. |
| charge_pump | up up_b dn dn_b trim0..trim6 hold0 hold1 out vdd vss | 82 | Current steering with a dummy-node buffer, 7-bit up-current trim, servo, hold ladder and clamps. |
| loop_filter | in out vdd vss | 0 | C1 = 1.0 pF to vdd, then 500 Ω and C2 = 1.6 pF to vdd (ripple pole 199 MHz at tt). |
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

- **Control window.** The band plan was laid out for vctrl = vdd − 0.44 V (fast end) to
  vdd − 0.36 V (slow end), 20 mV lower than planned, because on the planned window Kvco,rel varied
  1.6 times at ff, at the budget's limit. The window that the pump holds is set by its ladder,
  which divides vdd, so its ends are shares of the supply (table below).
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
- **Reference pair.** The mux's reference pair is 32 fins at 20 nm, not a copy of the ring pair.
  The reference swing steers it fully, its light gate lets the reference buffer make a 40 ps
  edge, and its small gate-drain capacitance keeps the ring's ripple off ref_p and ref_n. The
  reference buffer's pair matches it. The plan asked for equal pairs so that both drivers see
  the same load, but the copy gave a 150 ps edge with 70 mV of ring ripple.
- **Ring share in the window.** A 4-fin steering device with its gate at vdd keeps part of the
  tail on the ring pair while sel is high. The delay stages do not settle within half a period,
  so an injected edge that comes late leaves them further settled and their next transitions
  later, which is a positive κ. The kept share pulls the output toward the ring's own edge and
  offsets it. The share's pull grows with the band, so κ is not yet within ±0.15 in every band
  (see Injection below).
- **Filtered bias for the reference buffer.** Its load gates take vctrl through 10 kΩ and
  0.4 pF, and its tails take vbn through 10 kΩ and 0.2 pF. The gate charge that each reference
  edge couples into them then goes into these capacitors rather than into the loop filter and
  the ring's vbn. The lag of a few nanoseconds moves the reference path's delay by a negligible
  amount.
- **Loop filter split.** The filter's 2.6 pF is split as C1 = 1.0 pF and C2 = 1.6 pF with
  R = 500 Ω, the same ripple pole as before. C2 alone holds vctrl against the fast gate charge
  at the reference edges, so it is the larger part. The pump's charge settles onto both within
  0.3 ns, so the loop gain follows C1 + C2, not C1 as the plan's formula has it.
- **Passive spread.** R and C move together by 20% at the corners, so the ripple pole moves from
  199 MHz at tt to 138 MHz at ss and 311 MHz at ff, outside the plan's 150 to 250 MHz. At 138 MHz
  the lag at 10 MHz is 4.1°.
- **Hold levels follow vdd.** The hold and clamp ladder divides vdd. A slow tap at vdd − 0.36 V
  at 0.7 V held vctrl at vdd − 0.378 V at ff, where band 0 runs at 3.17 GHz, and the band search
  stopped on error 1 at N = 12. The slow tap now sits at vdd − 0.36 V at the highest supply and
  the fast tap at vdd − 0.44 V at 0.7 V, so the band plan's window lies inside the held one at
  every supply. Every bench reads the window's ends at these shares, and the model takes its hold
  levels from the pump's own operating points.

| Level | Share of vdd below vdd | At 0.665 V | At 0.7 V | At 0.735 V |
|---|---|---|---|---|
| Slow-end clamp tap | 0.4527 | 0.301 | 0.317 | 0.333 |
| Slow end (hold 10) | 0.4898 | 0.326 | 0.343 | 0.360 |
| Mid-window (hold 01) | 0.5714 | 0.380 | 0.400 | 0.420 |
| Fast end (hold 11) | 0.6286 | 0.418 | 0.440 | 0.462 |
| Fast-end clamp tap | 0.6657 | 0.443 | 0.466 | 0.489 |

  A tracking reference was not built, because nothing on the die gives a supply-independent
  voltage without a bandgap. The wider window at 0.7 V and 0.665 V raises Kvco,rel at the slow
  end (Loop gain below).
- **Pump reference that follows temperature.** The down current comes from a weak-inversion
  generator rather than a beta multiplier, so it rises at the hot slow corner and the loop gain
  stays inside the plan's bounds at every sign-off corner (see Loop gain below).
- **Logic ports.** mdll_ctrl drives the two-bit hold and the PFD's reset input that the core
  has, and has no det_en, because the detector is clocked by det_win, which opens only with
  injection on. Its operation and registers are in the logic's user guide (Calibration and lock
  logic).

## Block bench figures

All figures below are from the schematic. The ring, ripple and divider benches are run by
`signoff run` at every corner, and the README's table gives their rows. The ring and pump figures
are from `make ring` and `make pump` at each corner on the present ladder. The ripple, divider and
detector figures are from their own runs before the ladder moved, which does not reach them.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lowest frequency, band 0 slow end (GHz) | 2.441 | 2.077 | 2.926 | ring bench, make ring at each corner |
| Highest frequency, band 7 fast end (GHz) | 5.440 | 4.405 | 6.394 | ring bench, make ring at each corner |
| Least band overlap (%) | 38.7 | 27.5 | 40.5 | ring bench, make ring at each corner |
| Fastest band 30 mV past the fast end (GHz) | 5.919 | 4.764 | 6.924 | ring bench, make ring at each corner |
| Pushing under 10 mV at 20 MHz (%/%) | 0.027 | | | ripple bench, make ripple CORNER=tt |
| Ring and replica power, band 7 mid-window (mW) | 0.60 | | | ripple bench, make ripple CORNER=tt |
| Highest divider input counted right (GHz) | 8.5 | | | divider bench, make divider CORNER=tt (top step of the sweep) |
| Pump down current (µA) | 31.5 | 77.6 | 28.0 | pump bench, make pump at each corner |
| Up/down ratio at codes 0, 64, 127 | 0.704, 1.080, 1.448 | 0.714, 1.080, 1.423 | 0.703, 1.080, 1.450 | pump bench, make pump at each corner |
| Up/down drift over the window at code 64 (%) | 0.04 | 0.10 | 0.03 | pump bench, make pump at each corner |
| PFD reset delay (ps) | 57.4 | 78.8 | 45.1 | pump bench, make pump at each corner |
| Held vctrl at mid, slow end, fast end (V below vdd) | 0.400, 0.343, 0.440 | 0.380, 0.326, 0.418 | 0.420, 0.360, 0.462 | pump bench, make pump at each corner |
| Clamps, fast and slow (V below vdd) | 0.468, 0.314 | 0.467, 0.291 | 0.490, 0.331 | pump bench, make pump at each corner |
| Detector offset (ps) | −0.005 | −0.015 | −0.005 | detector bench |
| Output buffer duty cycle (%) and rise time (ps), 20 fF | 50.5, 9.8 | 50.8, 14.3 | 50.5, 7.6 | detector bench |

The detector's mismatch was estimated outside CI by a run of 20 fixed seeds at tt, with every
device's threshold offset drawn from 15 mV/√nfin through delvtrand: 3σ is 3.5 ps, almost all from
the converters' first amplifiers. The injection bench, not built yet, is where this becomes a row.

## Loop gain

The loop gain per reference cycle is g = Kvco,rel · Icp / (C · fref), with C = C1 + C2 because the
pump's charge shares onto C2 within 0.3 ns. In lock the gain follows the longer of the two pulses,
so Icp is the down current at codes whose up/down ratio is above 1, and the up current below that
(down to 0.7 times at code 0).

The pump's reference current comes from a weak-inversion PMOS whose gate sits on a ladder tap at
0.26 vdd below vdd. Its current rises with temperature far faster than the slow process lowers it,
so the down current is 2.5 times larger at ss (105 °C) than at tt and about a tenth smaller at ff
(0 °C). This offsets the 20% larger filter capacitors and the lower ring gain of ss. A fixed
Icp/C cannot do it, because the spread of Kvco,rel/C from ss to ff is 3.9 times against the 3.6
times that the plan's bounds allow. The beta multiplier used before held the down current near
39 µA at ss, and the loop there settled with a fitted g of 0.13 at N = 12. The table takes
Kvco,rel from the ring bench over every band and both window ends, and the down current from the
pump bench, both from `make ring` and `make pump` at each corner on the present ladder (schematic).

| Corner | Kvco,rel (1/V) | Down current (µA) | C1 + C2 (pF) | g |
|---|---|---|---|---|
| tt | 3.00 to 5.40 | 31.5 | 2.6 | 0.145 to 0.262 |
| ss | 2.72 to 4.27 | 77.6 | 3.12 | 0.271 to 0.425 |
| ff | 2.83 to 5.41 | 28.0 | 2.08 | 0.152 to 0.291 |

The generator follows temperature, not the capacitors themselves. It holds g at the three sign-off
corners, where the slow process is also hot, but the crossings show it failing away from them. The
current moves by about 9% for 10 mV of supply, which changes g but not the up/down ratio, because
the servo holds it.

| Crossing | Kvco,rel (1/V) | Down current (µA) | C1 + C2 (pF) | g |
|---|---|---|---|---|
| ss, 0 °C | 3.59 to 6.85 | 8.6 | 3.12 | 0.040 to 0.076 |
| ff, 105 °C, 0.665 V | 2.70 to 4.13 | 123.2 | 2.08 | 0.64 to 0.98 |
| ff, 105 °C, 0.735 V | 2.33 to 3.56 | 177.4 | 2.08 | 0.80 to 1.22 |

The table takes Kvco,rel from the ring bench and the down current from the pump bench at each
crossing (`make crossings` on the present hold ladder, schematic). At slow and cold the model,
given the block runs at that crossing, locks in 3.55 µs against the specification's 3 µs. The pump's reference must be redrawn
so that g stays within the plan's 0.14 to 0.5 over the crossings too, which signoff/pending lists.

The loop bench fits g and κ to the response to a 20 ps reference step with the recurrence of the
architecture's Loop dynamics section. The share a of a correction that acts in the next cycle is
taken from R, C1 and C2 of the loop filter at the corner (0.92 at tt). The loads' gates on vctrl
are not counted in C2, which reads a slightly high.

## Injection

κ, the share of the PFD error that the injected edge carries into the next cycle, is measured open
loop by the kappa bench. The core runs at N = 12 with the pump holding vctrl at a window end and
the PFD reset. For every band and window end a probe runs the same deck with injection off and
gives the ring's period, the first fb edge and the reference path's delay, from a pulse at
0.45 ns. The measured run then fills each of the first six select windows with a reference edge,
planned at +10, −20, 0, +20, −10 and 0 ps from the ring's own edge at the PFD. Each edge is placed
from the one before it, so an error in the expected realignment moves every later offset alike
and keeps their spread.

Each offset is read in the same run against the fb edge of its own window. The next fb edge is
taken less N ring periods, with the period fitted to the clk edges from the fourth cycle after the
injection up to the next window. The five pairs are fitted with a + κx + cx². κ is the slope at
zero offset, and c is the bend: a reference edge 20 ps early or 20 ps late makes the next fb edge
about 4 ps later in either case.

vctrl's dips are read against a straight line between vctrl averaged over one ring period 0.5 ns
before and 0.7 ns after each edge, so the hold's slow pull does not count. For its first 0.9 ns
the bench holds vctrl at the hold's own level through an ideal switch outside the core, so that
the starting ring does not kick it. The loop bench needs no such switch, because it starts from
snapshots.

| Band | κ, fast end | κ, slow end | Bend, fast and slow (1/ps) | Injected dip, fast and slow (mV) |
|---|---|---|---|---|
| 0 | +0.031 ± 0.023 | +0.023 ± 0.039 | 0.0108, 0.0100 | 0.257, 0.122 |
| 1 | −0.005 ± 0.021 | +0.008 ± 0.020 | 0.0112, 0.0107 | 0.250, 0.142 |
| 2 | −0.036 ± 0.024 | −0.010 ± 0.019 | 0.0109, 0.0095 | 0.242, 0.128 |
| 3 | −0.048 ± 0.021 | −0.017 ± 0.023 | 0.0097, 0.0108 | 0.238, 0.150 |
| 4 | −0.069 ± 0.022 | −0.038 ± 0.019 | 0.0102, 0.0104 | 0.230, 0.143 |
| 5 | −0.078 ± 0.025 | −0.052 ± 0.019 | 0.0090, 0.0100 | 0.234, 0.145 |
| 6 | −0.100 ± 0.021 | −0.077 ± 0.016 | 0.0091, 0.0091 | 0.218, 0.144 |
| 7 | −0.102 ± 0.026 | −0.087 ± 0.014 | 0.0084, 0.0090 | 0.241, 0.151 |

These figures are from `make kappa CORNER=tt` (schematic, development run of the bench as
committed, before the pump's reference changed, which does not enter a held run). The row
kappa_max_abs reads 0.102 (band 7, fast end) and vctrl_dip 0.257 mV, both within their limits.
The idle edges dip by at most 0.060 mV. At ff the same functions give κ from −0.108 to +0.049 and
a largest dip of 0.477 mV. At ss the sweep was stopped after 9 of its 16 cases (κ −0.039 to
+0.087), and band 2's slow end placed its offsets at +10 to +50 ps, so its fit is not valid
(doc/failures.md). The standard errors are 0.01 to 0.04.

The closed loop's fitted κ (0.09 to 0.17 at tt in the last full run) is the slope of the bent
response on the late side, where the errors after a +20 ps step lie: with e of 5 to 10 ps the
slope κ + 2ce comes to about +0.1 to +0.2. The steepest slope of the fitted curve within ±20 ps is
0.48. The loop model carries κ at zero offset and no bend yet, which is one reason for its miss
of model_agreement.

## Static error after trim

The injection bench opens the ring at stage 4, draws every device's threshold offset for each
seed, and runs the detector's own trim search at the pump's balance, as the logic does. After
trim the injected edge still lands 5 to 8 ps early at the mux output in every case and at every
corner, with a spread of only 0.13 to 0.82 ps over the seeds (three seeds a case, schematic; the
figures and the method are in doc/injection.md, and the full sign-off run of commit cb0e26e gave
the same figures: 8.31, 10.70 and 6.78 ps over the balanced seeds at tt, ss and ff). The detector compares the two pairs where they
enter the mux, but the mux's reference pair (32 fins at 20 nm) carries its edge to the output 6 to
9 ps sooner than the ring pair (96 fins at 120 nm), and the trim cannot see that difference. The
detector's own mismatch is therefore not the limit: converters scaled 12 times, tried on a copy,
gave 9.75 ps at tt against 8.31 ps. The pump's clamps also conduct at a held window end in one
seed in three, so that seed has no balance there. Both are listed in signoff/pending.

## Random jitter

The model bench estimates the random jitter from a linear budget: .noise at the ring's bias
points over one cycle, the ring's impulse sensitivity from 28 kicks in one transient, the pump and
filter, the reference path and the output buffer, each carried through the MDLL's transfer with κ
and g from the block runs (doc/noise.md). The estimate is 2.37, 2.42 and 2.34 ps at tt, ss and ff
(model bench in the full sign-off run of commit cb0e26e, schematic), within the 3 ps row. The ring
gives 2.31 to 2.38 ps of it, about twice its share in the plan, because its white noise of about
1.1 ps a cycle adds up over the 16 cycles between injections. doc/phase_noise.png shows the phase
noise by source at ss, the worst corner.

## Whole loop

The loop bench finds each ratio's band and vctrl from its own ring runs at the window ends. A
short run up to the first fb edge gives the PFD's reset delay and the path offset between the PFD
and the mux, from which it sets the trim code.

The loop is then started warm. A warm run of three reference cycles releases the divider just
after a reference edge with the PFD held reset, so the ring, the bias and the filtered copies in
the reference buffer reach their running levels while vctrl floats on the filter. Its last error
and the ring's gain between the window ends give the vctrl move that puts the error 10 ps from
zero. A second warm run of two cycles at the moved vctrl lets every node follow the move and ends
in the snapshot that the main run starts from, moved once more by the small correction that the
second run's own last error asks for. The main run releases the PFD 1 ns after its first
reference edge and compares 22 reference cycles, at a 2 ps maximum step with KLU. Lock is judged
over the last ten cycles. At N = 16 the same run then moves the reference by 20 ps one cycle after
the compared cycles and runs six more, which gives the step response from the settled state.
Runs from a snapshot start from an operating point that holds every node at its snapshot voltage,
because the device models' internal nodes cannot be set by .ic.

Every ratio runs as the whole transistor loop at tt, and N = 16 at every corner, because the spur,
the static error at the mux and the model's step are read from its settled cycles. N = 12 and 14
at ss and ff take the specification's two-run substitute, since a corner's whole loop takes well
over 30 minutes. The first run settles the loop with the ring, the divider and the mux
behavioural, around the PFD, the pump and the filter on transistors. The ring's frequency follows
vctrl with ln f straight between the band's window ends, as the loop bench's own ring runs at that
corner give them, and each reference edge restarts the ring's count after the path delay that the
preset run measured, so fb rises on the ring's own N-th edge. It is judged for lock as the whole
loop is. The second run is ten reference cycles of the whole core on transistors, warm-started as
above, with its first error 5 ps from the balance at which the behavioural run settled. It must
count N ring cycles in every reference cycle and move vctrl, and the error with it, towards that
balance. A ratio counts as locked when both runs hold. `make loop-whole CORNER=ss` runs every ratio
whole.

The bench prints per ratio the intended and first compared errors, the start step on vctrl, the
per-cycle errors, the lock figures, the largest vctrl dip over the settled cycles, the static error
at the mux and the CPU time of each run, and for N = 16 the step response with its fitted g and κ.
The spur and the power come from the last eight settled cycles of N = 16.

Each whole run also gives the injected edge's offset at clk_out, which is the length of the cycle
that ends on the injected edge less the median length of the other cycles of its reference period
(negative when the edge is early). The injected edge is the first clk_out edge after the reference
edge at the PFD. You get the offset for each compared cycle (offset_out_eXX_ps) and its settled
value over the last ten cycles (offset_out_ps), which is their mean when the offset moves by under
0.05 ps a cycle and otherwise the end value c of a least-squares fit c + A · r^k. A fit with r
outside (0, 1), fewer than five cycles or a residual over 0.02 ps rms gives no value and a `loop:`
line instead. The cycle-length pattern (cycle_pXX_ps) is the mean length at each position in the
reference period over the spur's eight cycles, less the median length of the cycles at the other
positions, with position 0 ending on the injected edge. At N = 16 every sideband at k · fref up to
k = 8 is printed as spur_k{k}_dbc, since those above mirror them. These figures have no limit yet.

In the full sign-off run of commit d2502f0 (schematic, whole transistor loop) the injected edge
lands early at every ratio and corner, and two more cycles a reference period are short: the one
after the injected edge, and the mid-period one, at the reference's falling edge. Every other position lies within 0.06 ps of the median.

| Run | Offset at clk_out | Cycle after the injected edge | Mid-period cycle | Largest sideband |
|---|---|---|---|---|
| tt, N = 12 | −5.88 ps | −3.25 ps | −4.03 ps (position 6) | |
| tt, N = 14 | −5.07 ps | −2.79 ps | −3.32 ps (position 7) | |
| tt, N = 16 | −4.94 ps | −2.42 ps | −2.81 ps (position 8) | −33.73 dBc at 2 · fref (−36.63 at fref) |
| ss, N = 16 | −4.08 ps | −2.21 ps | −2.96 ps (position 8) | −34.49 dBc at 2 · fref (−39.00 at fref) |
| ff, N = 16 | −10.10 ps | −3.56 ps | −2.47 ps (position 8) | −27.89 dBc at fref (−29.87 at 2 · fref) |

The loop bench also splits the N = 16 spur into the injected edge's sawtooth (spur_sawtooth_dbc,
position 0 of the pattern alone) and the other short cycles (spur_others_dbc, every other position
alone), which add with their phases to the whole. The bench prints the split only since that run,
so the figures below were split afterwards from the patterns it printed, with the bench's own
function. The whole pattern gives the measured spur within 0.07 dB.

| Corner, N = 16 | Spur, measured | Sawtooth alone (share −41 dBc) | Other short cycles (share −48 dBc) |
|---|---|---|---|
| tt | −33.73 dBc | −34.40 dBc at fref | −39.00 dBc at 2 · fref |
| ss | −34.49 dBc | −35.65 dBc at fref | −39.37 dBc at 2 · fref |
| ff | −27.89 dBc | −28.18 dBc at fref | −37.66 dBc at 2 · fref |

The table gives the loop bench's figures in the full sign-off run of commit 6f4e336 on a clean
clone (schematic), which the run of commit d2502f0 repeated exactly. N = 12 and 14 at ss and ff are the two-run substitute, whose figures are given
below the table. The step is taken at N = 16 alone, so g and κ are given for it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band at N = 12, 14, 16 | 0, 1, 4 | 1, 4, 6 | 0, 0, 2 |
| Trim code at N = 12, 14, 16 | 71, 69, 65 | 96, 78, 66 | 47, 50, 48 |
| Run at N = 12, 14, 16 | whole, whole, whole | substitute, substitute, whole | substitute, substitute, whole |
| Locked at N = 12, 14, 16 | yes, yes, yes | yes, yes, yes | yes, yes, yes |
| First compared error of the whole runs (ps, intended 10) | 10.66, 11.25, 10.63 | N = 16: 10.56 | N = 16: 10.76 |
| Start step on vctrl of the whole runs (mV) | −0.07, −0.08, −0.07 | N = 16: −0.11 | N = 16: −0.05 |
| Spread over the last ten cycles (ps) | 0.28, 0.51, 0.43 | N = 16: 0.09 | N = 16: 0.63 |
| Settled PFD error (ps) | 6.8, 5.8, 4.0 | N = 16: 4.4 | N = 16: −1.7 |
| Input skew at the mux (ps) | 9.2, 8.0, 5.9 | N = 16: 6.5 | N = 16: 0.3 |
| Largest vctrl dip, settled cycles (mV) | 0.08 to 0.10 | N = 16: 0.05 | N = 16: 0.16 |
| Fitted g and κ at N = 16 | 0.28, 0.09 | 0.37, 0.03 | 0.41, 0.05 |
| Main run CPU (s) | 1744, 1765, 2258 | N = 16: 2180 | N = 16: 2302 |
| Spur at N = 16 (dBc) | −33.7 | −34.5 | −27.9 |
| Power at N = 16 (mW) | 1.03 | 0.96 | 1.33 |

The main run at N = 16 includes the step's seven cycles. The input skew at the mux is the
reference pair's crossing against the ring pair's at the mux inputs, not the offset of the
injected edge at the output.

The substitute's behavioural settling runs locked at every ratio, with their last ten errors
spread by under 0.32 ps about 19.6 and 10.8 ps at ss (N = 12, 14) and −1.35 and −0.55 ps at ff.
Their ten transistor cycles, started 4.6 to 10.2 ps above that balance (5 ps intended, without a
trial run), counted N ring cycles in every reference cycle and moved vctrl by +0.23 to +0.72 mV,
towards the balance, while the error fell to within 1 ps of it (ss, N = 12: 28.0 to 20.6 ps
against 19.6).

## Model comparison

The loop bench runs the model's block runs beside its loop runs and then the model's step
scenario at the band and trim code of N = 16. In the same sign-off run the model missed the
transistors by 62.4% at tt, 37.8% at ss and 52.9% at ff, against the row's 20%. The step now
comes in the settling run itself, one cycle after its compared cycles, and the transistors' errors
moved by under 0.2 ps against the separate step run of commit 8d749b7.

| Cycle after the step (tt) | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Transistors (ps) | 20.85 | −6.42 | −2.56 | −1.89 | −1.43 | −1.13 | −0.94 |
| Model (ps) | 20.00 | −2.41 | −3.36 | −2.80 | −2.26 | −1.81 | −1.45 |

The transistors' first error after the step is larger and their decay faster than the model's.
The model takes κ at zero offset from the kappa bench (−0.048 at tt) and the ring's gain from a
straight line of ln f between the window's ends, and it carries no bend of the injection's
response. The transistors' fit gives κ = +0.09 and g = 0.28. The row is listed in
signoff/pending with its attempt.

## Run time of the whole loop

With the warm start, a 2 ps maximum step and KLU, a main run of 22 compared cycles at tt took
46471 time points, about 160000 Newton iterations and 1518 to 1577 s of CPU, with three runs and
a kappa bench on the machine (loop bench development run, schematic). The run times of the
current bench, chain by chain and part by part, are in doc/run_time.md.

A larger maximum step was tried to cut every whole-core run, from rest at ff, band 2, 10 ns. At
2.5 ps the run took 101 s of CPU against 112 s at 2 ps, with ring periods within 0.1 ps. At 3 ps it
stopped with "timestep too small" on the reference driver's input, and also on its first inverter's
output once the 200 Ω source resistor was replaced by a short. With the drivers shorted, 2 ps failed
too, on the replica's tail. The step stays at 2 ps with the 200 Ω source.

The first loop's figures are kept for the record. A 20 ns run of the whole core at tt (N = 16,
band 4, 1 ps maximum step, no KLU) took 20077 time points, 62227 Newton iterations and 384 s of
CPU time in ngspice 45 on one thread, about 19 s of CPU a nanosecond for about 800 transistors.
Its loop runs of 19 reference cycles from a cold start took 2365 to 2555 s of CPU each.
