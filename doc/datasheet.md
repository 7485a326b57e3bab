# cistern-edge multiplying DLL

cistern-edge is a multiplying DLL that gives you a core clock of 3.0, 3.5 or 4.0 GHz from a
250 MHz reference, at N = 12, 14 or 16, on ASAP7 FinFETs at 0.7 V. A four-stage differential ring
with symmetric loads takes the reference edge in its first stage once every N cycles, so the
ring's phase error is cleared at each reference edge and the loop only has to trim the ring's
frequency. A detector at that mux races the reference pair's input against the ring pair's input,
and the calibration logic moves the pump's up-current trim until the detector's decision dithers.

The IP is pre-layout. Every analog block is a hand-written SPICE subcircuit of transistors,
simulated in ngspice 45 on the kit's predictive models, and the calibration logic mdll_ctrl is
synthesisable SystemVerilog. No analog block is drawn, so every figure here comes from the
schematic, from the loop model with its parameters taken from the schematic, from an estimate, or
from the logic's own flow. Each figure names its source and the run that made it.

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 0.7 V | 25 °C | nominal |
| ss | ss | 0.665 V | 105 °C | +20 % |
| ff | ff | 0.735 V | 0 °C | −20 % |

Resistors and capacitors are ideal and spread with the corner through res_scale and cap_scale.
Every net carries a wire load of 0.15 fF to vss. Threshold mismatch is 15 mV sigma for one fin,
scaled by the inverse square root of the fin count. The reference is a 250 MHz CMOS clock on
ref_in, and clk_out drives 20 fF, the input of the clock tree's root driver with its wire.

The pump holds vctrl at 0.4898 vdd below vdd at the slow end of the control window, 0.5714 vdd at
mid-window and 0.6286 vdd at the fast end, because its ladder divides vdd. At 0.735 V the slow end
is vdd − 0.36 V, where band 0 reaches 3.0 GHz at ff, and at 0.7 V the fast end is vdd − 0.44 V.

The crossings of these ranges (slow and cold, fast and hot at either supply, passives against
transistors) are run once outside sign-off. The loop gain leaves its design range there, as
Design limits below shows, and at ss and 0 °C the lock time misses 3 µs (3.55 µs, Misses below).

## Block diagram

```
                 +------------+  ref_p/ref_n   +-----------+   +-------------+
 ref_in -------->| ref_buffer |--------------->| mux_stage |-->| delay_stage |x3 --+--> output_buffer --> clk_out
                 +------------+                +-----------+   +-------------+     |
                   |  ref_pfd                     ^ sel    ^ ring pair (stage 4)   |
                   |                              |        +-----------------------+
                   v                        +--------------+     +---------+       |
                 +-----+    up/dn   +-------| select_logic |<-tc-| divider |<-clk--+ (ring_to_cmos)
        fb ----->| pfd |----------->| pump  +--------------+     +---------+
                 +-----+            | trim  |--> loop_filter --> vctrl --> loads, replica_bias --> vbn
                                    +-------+
   sampling_detector: ref pair and ring pair --> two converters --> arbiter --> early (to the logic)
```

## Analog ports

The analog part is the subcircuit mdll_core, with its ports in this order:

```
mdll_core ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd vss
```

| Port | Direction | Meaning |
|---|---|---|
| ref_in | in | 250 MHz CMOS reference |
| clk_out | out | Output clock at N times the reference, into 20 fF |
| early | out | Detector decision, high when the ring edge reached the mux before the reference edge |
| band2..band0 | in | Ring band, 0 slowest |
| trim6..trim0 | in | Up current = down current × (0.70 + 0.75 × code / 127) |
| nsel1, nsel0 | in | 00 gives N = 12, 01 gives N = 14, 10 and 11 give N = 16 |
| hold1, hold0 | in | 00 the pump drives vctrl, 01 vctrl held at mid-window, 10 held at the slow end, 11 held at the fast end |
| bias_en | in | Bias enable |
| div_en | in | Divider run, released on a reference edge |
| inj_en | in | Injection enable |
| pfd_rst | in | Holds the PFD reset while high |
| vdd, vss | supply | 0.7 V nominal and ground |

Codes are CMOS levels. The logic's ref_clk is the reference that also drives ref_in. Its fb_clk
is the divider's output, which is the net fb inside mdll_core and is not among the core's ports.

## Logic ports

mdll_ctrl has three clock domains. ref_clk runs the sequencer, pclk runs the APB registers and
watches the reference, and fb_clk runs only a Gray-coded edge counter.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, 250 MHz |
| pclk | in | 1 | APB clock, asynchronous to ref_clk |
| fb_clk | in | 1 | Divider output |
| rst_n | in | 1 | Asynchronous reset, active low |
| psel, penable, pwrite | in | 1 each | APB control |
| paddr | in | 5 | APB byte address |
| pwdata | in | 16 | APB write data |
| prdata | out | 16 | APB read data |
| pready | out | 1 | Always 1 |
| pslverr | out | 1 | High in the access phase to an unknown address |
| early | in | 1 | Detector decision |
| bias_en | out | 1 | Bias enable |
| hold | out | 2 | Pump hold code, as hold1..hold0 above |
| inj_en | out | 1 | Injection enable |
| div_en | out | 1 | Divider enable |
| pfd_rst | out | 1 | PFD reset |
| band | out | 3 | Ring band |
| trim | out | 7 | Pump up-current trim |
| nsel | out | 2 | Ratio select |
| locked | out | 1 | Lock found and held |
| irq | out | 1 | Interrupt, high while an enabled event is set |

After reset, hold is 01, bias_en, inj_en and div_en are low, pfd_rst is high, band is 0, trim is
64, nsel is 00, and locked and irq are low. pclk must run between 62.5 and 375 MHz for the
reference-loss monitor.

## Registers

Addresses are byte addresses with a stride of 4, with no wait states. An unknown address reads 0
and gives pslverr, and writes to read-only registers are ignored.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | [0] enable, [2:1] nsel, [3] irq on lock, [4] irq on error | 0 |
| 0x04 | STATUS | read | [0] locked, [3:1] error code, [4] reference lost, [8:5] sequencer state | 0 |
| 0x08 | CODES | read | [2:0] band, [9:3] trim | 0x200 |
| 0x0C | EVENTS | read, write 1 to clear | [0] lock gained, [1] error raised | 0 |
| 0x10 | LOCK_CYCLES | read | Reference cycles from enable to the last rise of locked, saturating at 0xFFFF | 0 |

| State | Code |
|---|---|
| Idle | 0 |
| Bias | 1 |
| Band search | 2 |
| Neighbour check | 3 |
| Window end | 4 |
| Closure | 5 |
| Settling | 6 |
| Trim search | 7 |
| Lock check | 8 |
| Locked | 9 |
| Stopped on error 1 or 2 | 10 |

nsel is taken from CTRL when the sequencer leaves idle. To change N, clear enable and then write
the new nsel with enable set. STATUS, CODES and LOCK_CYCLES trail the ref_clk domain by a few
cycles of each clock.

## Error codes

| Code | Cause | Action of the logic |
|---|---|---|
| 0 | None | |
| 1 | The target lies outside every band, even at the window end | The sequencer stops |
| 2 | Trim cannot converge, because the decision does not change sign over the trim range | The sequencer stops |
| 3 | The reference is lost (takes precedence over code 4 for the same event) | The ref_clk domain is held in reset |
| 4 | Lock was lost while locked | The band search restarts |

On error 1 or 2 the sequencer stops with hold = 01, injection and divider off, the PFD reset and
the bias on, and band and trim keep the codes that failed. Clearing enable leaves the stop and
clears the code.

## Operation

When you set enable, the logic raises bias_en with vctrl held at mid-window and waits
25 reference cycles for the bias. The band search then runs with injection off. It makes a binary
search over band, counting fb edges against the reference over 32 cycles a step, and counts the
result once more over 64 cycles against its faster neighbour. Only if the search ends on band 0
reading fast or band 7 reading slow is vctrl held at that end of the window for one more count,
and error 1 is raised if the target is still missed.

The loop is then closed. div_en rises on a reference edge together with inj_en, the pump is
released, and pfd_rst falls after the next reference edge, so the PFD never sees the lone edge that
restarted the divider. After settling, a binary search on trim reads the detector over
16 decisions a step, with each wait sized for the smallest loop gain of 0.14. The lock check reads
the chosen code and the code above it, and locked rises once the decision changes sign within one
code.

While the loop settles, trims and holds lock, fb is counted against the reference over windows of
32 cycles, sampled on the falling edge of ref_clk. A window off by more than one count restarts the
band search, and when locked it also raises error 4 and drops locked. A stopped reference is seen
in the pclk domain, which raises error 3, resets the sequencer at once, drops locked and holds
vctrl at mid-window. The sequencer starts again from the bias wait when the reference returns.

## Bring-up from C

The driver sw/mdll.c (header sw/mdll.h, C99 or later) runs the bring-up over your bus. You fill in
a `struct mdll_bus` with `read`, `write`, an optional `wait` that lets bus cycles pass, an optional
`log` and a `context`, and pass it to `mdll_init` with the register block's base address. The
driver has no clock of its own, and every wait ends after a set number of polls.

`mdll_bringup(device, ratio, &report)` clears enable and waits for idle, clears EVENTS, writes
enable with the nsel of N, and polls STATUS through the bias wait, the band search and the trim
until locked is set. It then reads LOCK_CYCLES and clears the lock event. After lock you call
`mdll_check` from time to time, and `mdll_recover` when it returns `MDLL_ERR_REF_LOST` or
`MDLL_ERR_LOCK_LOST`.

| Limit | Default | Meaning |
|---|---|---|
| `poll_limit` | 100 | Polls of STATUS in one wait |
| `poll_gap` | 16 | Bus cycles between two polls |
| `recover_limit` | 1 | Recoveries that `mdll_bringup` tries when the reference is lost during bring-up |

| Code | Name | Returned when |
|---|---|---|
| 0 | `MDLL_OK` | The call did what it was asked |
| 1 | `MDLL_ERR_ADDRESS` | The offset has no register, and nothing was sent on the bus |
| 2 | `MDLL_ERR_READ_ONLY` | A write to STATUS, CODES or LOCK_CYCLES, and nothing was sent on the bus |
| 3 | `MDLL_ERR_BUS` | A transfer ended with pslverr |
| 4 | `MDLL_ERR_ARGUMENT` | N is not 12, 14 or 16, or a pointer is NULL |
| 5 | `MDLL_ERR_START` | The sequencer did not leave idle within the poll limit |
| 6 | `MDLL_ERR_RANGE` | Logic error 1 |
| 7 | `MDLL_ERR_TRIM` | Logic error 2, the trim did not converge |
| 8 | `MDLL_ERR_REF_LOST` | The reference is lost, or stayed lost for the poll limit during a recovery |
| 9 | `MDLL_ERR_LOCK_TIMEOUT` | No lock within the poll limit |
| 10 | `MDLL_ERR_LOCK_LOST` | `mdll_check` found the loop not locked |
| 11 | `MDLL_ERR_STOP_TIMEOUT` | The sequencer did not return to idle after enable was cleared |

In the bring-up bench's run on the tree of commit 5c4677e with the driver added (C driver and RTL
on the model, with the committed parameter sets), the driver locked at N = 12, 14 and 16 at tt, ss
and ff in 495 to 599 reference cycles (1.980 to 2.396 µs), and all 18 cases passed.

## Figures

<!-- results: generated by scripts/results.py -->
| Row | Run | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| range_low | ring | ≤ 3 GHz | 2.926 GHz | ff | schematic | met |
| range_high | ring | ≥ 4 GHz | 4.668 GHz | ss | schematic | met |
| band_overlap | ring | ≥ 5 % | 19 % | ss | schematic | met |
| spur | loop | ≤ -35 dBc | -27.89 dBc | ff | schematic | missed, listed in signoff/pending |
| power | loop | ≤ 11 mW | 1.033 mW | tt | schematic | met |
| lock_typical | loop | ≥ 3  | 3  | tt | schematic | met |
| lock_corners | loop | ≥ 3  | 3  | tt | schematic | met |
| model_agreement | loop | ≤ 20 % | 62.42 % | tt | schematic | missed, listed in signoff/pending |
| pushing | ring | ≤ 0.15 %/% | 0.04656 %/% | tt | schematic | met |
| supply_jitter | model | ≤ 20 ps | 3.015 ps | ff | model, parameters from the schematic | met |
| supply_jitter_stretch | model | ≤ 12 (stretch) ps | 3.015 ps | ff | model, parameters from the schematic | stretch |
| static_error | injection | ≤ 2 ps | | | | not measured: attempt 1: not given, because one seed in three has no pump balance at a window end (trim_unbalanced); over the balanced seeds 8.31 ps at tt, 10.70 at ss, 6.78 at ff against 2 (3 seeds); the trim leaves the injected edge 5 to 8 ps early at the mux output, from the mux pairs' delay difference, which the detector does not see; the stretch row static_error_untrimmed is withheld for the same reason (17.9, 34.4 and 21.9 ps over the balanced seeds) |
| static_error_untrimmed | injection | reported (stretch) ps | | | | not measured: no value in the last run |
| lock_time | model | ≤ 3 us | 2.416 us | ff | model, parameters from the schematic | met |
| logic_bench | logic | ≤ 0  | 0  | tt | RTL on the model | met |
| logic_reset | logic | ≤ 0  | 0  | tt | RTL on the model | met |
| bringup | bringup | ≤ 0  | 0  | tt | C driver and RTL on the model | met |
| setup_slack_slow | flow | ≥ 0 ns | 0.253 ns | tt | routed layout of the logic | met |
| hold_slack_slow | flow | ≥ 0 ns | 0.0548 ns | tt | routed layout of the logic | met |
| setup_slack_fast | flow | ≥ 0 ns | 0.8965 ns | tt | routed layout of the logic | met |
| hold_slack_fast | flow | ≥ 0 ns | 0.0194 ns | tt | routed layout of the logic | met |
| route_violations | flow | ≤ 0  | 0  | tt | routed layout of the logic | met |
| random_jitter | model | ≤ 3 ps | 2.416 ps | ss | estimate, noise budget of the schematic | met |
| random_jitter_stretch | model | ≤ 2.5 (stretch) ps | 2.416 ps | ss | estimate, noise budget of the schematic | stretch |
| kappa_max_abs | kappa | ≤ 0.15  | 0.1022  | tt | schematic | met |
| vctrl_dip | kappa | ≤ 0.5 mV | 0.257 mV | tt | schematic | met |
| divider_fmax | divider | ≥ 4 GHz | 8.5 GHz | tt | schematic | met |
| ring_clamp | ring | ≤ 100 (stretch) GHz | 6.54 GHz | ff | schematic | stretch |
| pushing_ripple | ripple | ≤ 0.15 %/% | 0.02456 %/% | tt | schematic | met |
| detector_resolves | detector | ≥ 1  | 1  | tt | schematic | met |
| trim_on_rail | injection | ≤ 0  | 0  | tt | schematic | met |
| trim_unbalanced | injection | ≤ 0  | 2  | tt | schematic | missed, listed in signoff/pending |
<!-- end of results -->

lock_time is met at tt, ss and ff and missed at ss and 0 °C, a crossing that the sign-off corners
do not include (Misses below). The table is written by scripts/results.py from the sign-off run
named in Run below. Each row gives
its source: the schematic, the model with parameters from the schematic, an estimate from the
noise budget, the RTL on the model, the C driver and RTL on the model, or the logic's routed
layout. Rows that are not met are listed with their best figures in signoff/pending.

## Run

The figures above are from the full sign-off run named in doc/run_time.md, of commit eebc93d. The
pump's hold ladder has changed since, and the rows that moved are given in the README under
Results, from the benches' own runs on the present tree.

## Misses

These rows are measured and missed. Each attempt is recorded in Design failures, under Attempts at
missed limits.

| Row | Best figure | Corner | Source | What was tried | Attempts |
|---|---|---|---|---|---|
| spur | −27.9 dBc against −35 (−33.7 at tt, −34.5 at ss) | ff | Schematic, whole transistor loop at N = 16, settled cycles, full sign-off runs of commits 6f4e336 and d2502f0 | Reading from settled cycles, with a trim code preset from a one-edge path measurement rather than from the detector's search | spur, attempts 1 and 2 |
| model_agreement | 62.4 % against 20 (37.8 at ss, 52.9 at ff) | tt | Model with parameters from the schematic's block runs against the whole transistor loop after a 20 ps step, full sign-off runs of commits 6f4e336 and d2502f0 | The model carrying g and κ from block runs at the corner, with κ at zero offset and no bend | model_agreement, attempt 1 |
| static_error | Not given. 10.70 ps against 2 over the balanced seeds (8.31 at tt, 6.78 at ff); on the present hold ladder 9.01 ps at ff, where every pair balances (`make injection CORNER=ff`) | ss | Schematic, injection bench over three seeds, full sign-off run of commit cb0e26e | The detector-driven trim at the pump's balance, and converters scaled 12 times on a copy (9.75 ps at tt, not taken) | static_error, attempt 1 |
| trim_unbalanced | 2 of 12 seed and case pairs | tt, ss and ff | Schematic, injection bench over three seeds, full sign-off runs of commits cb0e26e, 6f4e336 and d2502f0 | The pump as it stands, with no repair run yet | trim_unbalanced, attempt 1 |
| lock_time | 3.55 µs against 3 (N = 14) | ss, 0 °C, 0.665 V | Model with parameters from the schematic's block runs at that crossing, `make crossings` | The weak-inversion down current (8.6 µA there) leaves g at 0.040 to 0.076 | none |

static_error is not given because one seed in three has no pump balance at a window end, and the
stretch row static_error_untrimmed is withheld for the same reason (17.9, 34.4 and 21.9 ps over the
balanced seeds at tt, ss and ff, same run). After trim the injected edge lands 5 to 8 ps early at
the mux output, because the mux's reference pair carries its edge to the output sooner than its
ring pair and the detector sits ahead of the mux. Each of the pump's clamp taps sits 25 to 27 mV
outside its hold level, and a clamp with its amplifier's mismatch still conducts at a window end
(2 pairs at tt in `make injection CORNER=tt` on the present ladder).
Parts not yet built and plan budgets not met are listed in signoff/pending as well.

## Plots

![Tuning curves at tt](tuning_tt.png)

The tuning curves of every band at tt, with the control window that the pump's ladder holds at
0.7 V dashed, come from the ring runs that `make plots` made itself on the circuits of commit
26f6f19 (schematic).

![Lock at N = 16, tt](lock_n16.png)

The PFD error of N = 16 at tt in the settling run from a warm start and after the 20 ps reference
step, with vctrl in the settling run, is from the loop bench in the full sign-off run of commit
f68d5cd, before the pump's reference was changed (whole transistor loop, schematic).

![Phase noise by source at ss](phase_noise.png)

The phase noise by source at ss, the worst corner, is from the noise budget's runs at tt, ss and ff
with the committed parameter files, whose figures the full sign-off run of commit cb0e26e repeated
(an estimate from .noise and the ring's impulse sensitivity on the schematic, not a noisy transient).

![Routed layout of mdll_ctrl](flow_layout.png)

The routed layout of mdll_ctrl is drawn by flow/layout_png.py from the final GDS of the flow bench's
run of the stock OpenROAD flow on the ASAP7 cells (the logic's routed layout).

## Design limits

These limits come from the plan and are not specification rows. Each figure is from the schematic
unless its run says otherwise.

| Limit | Bound | Figure | Run |
|---|---|---|---|
| Loop gain g per reference cycle | 0.14 to 0.5 | 0.145 to 0.262 at tt, 0.271 to 0.425 at ss, 0.152 to 0.291 at ff, and about 0.10 at tt near trim code 0 (below the bound) | Kvco,rel and down current from `make ring` and `make pump` at each corner on the present hold ladder |
| g at the crossings | 0.14 to 0.5 | 0.040 to 0.076 at ss and 0 °C, 0.64 to 0.98 at ff, 105 °C and 0.665 V, 0.80 to 1.22 at ff, 105 °C and 0.735 V (missed) | `make crossings` on the present hold ladder |
| g fitted to the 20 ps step at N = 16 | 0.14 to 0.5 | 0.27 at tt, 0.37 at ss, 0.41 at ff | Loop bench, full sign-off run of commit 8d749b7 |
| Injection realignment \|κ\| | at most 0.15 | 0.102 at tt (band 7, fast end; band 0 at the slow end 0.095), and before the hold ladder's taps moved 0.108 at ff and −0.039 to +0.087 at ss over the 9 of 16 cases that ran | `make kappa` at tt on the present window ends, and at ss and ff before the ladder moved, outside CI |
| vctrl dip at a reference edge | at most 0.5 mV | 0.257 mV at tt, 0.477 mV at ff | Kappa bench, `make kappa` (0.257 mV at tt in the full sign-off run of commit cb0e26e) |
| Ripple pole | 150 to 250 MHz | 199 MHz at tt, 138 MHz at ss, 311 MHz at ff (missed at ss and ff) | Worked from loop_filter's R and C2 at each corner's scale, no simulation |
| Divider against the ring at the fast clamp | at least 1.1 times | divider counts right to 8.5 GHz, fastest band at the clamp 6.539 GHz at ff | Divider and ring benches, full sign-off run of commit cb0e26e |
