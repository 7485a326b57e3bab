# Model bench

The loop model (model/*.sv with the logic under rtl/) runs the whole lock sequence in microseconds
instead of hours, but it is only as good as the numbers it is given. The model bench measures
those numbers at the corner with short transistor runs of single blocks, writes them into the
model's parameter file, builds the model with Verilator and runs it. The loop bench uses the same
block runs and compares the model with the whole transistor loop after a phase step.

Every block run includes the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so each figure below
is from the schematic at that corner. Every figure of lock time and supply jitter is from the
model.

## Running it

The bench is the command bench `model` (benches/model.py), with every block in `cell`:

```
signoff sim signoff/mdll.toml model --corner tt --out build/sim_model_tt
```

It prints the CPU time of each block run, every parameter it measured, the lock time and
g_estimate of each model run and, as the rows' figures, the worst of them:

| Figure | Meaning |
|---|---|
| lock_time_us | Longest lock time over N = 12, 14, 16 and closure phases 0, ±T/2 and ±0.9T (T = 4 ns) |
| supply_jitter_ps | Largest peak-to-peak jitter over N = 12, 14, 16 under a 10 mV peak, 20 MHz supply ripple |
| rj_ps | Random jitter estimate at N = 16, 10 kHz to 125 MHz, from the noise budget (see the noise budget's guide) |
| block_cpu_s | CPU time of all the block runs |

A lock run that ends without lock counts at its whole length, 20 µs, so lock_time_us fails its
row as a measured miss, and a ripple run that never locks leaves supply_jitter_ps unprinted. A
model run that prints no figure or exits nonzero is listed by name, the worst figure is then not
printed, and the bench exits nonzero. The parameter file is written before the
model is built, as params.txt in the bench's folder, so you can rerun the model by hand:

```
Vmdll_model +params=params.txt +scenario=lock +ratio=16 +closure_ps=2000 +trace
```

The committed files model/params/tt.txt, ss.txt and ff.txt are this file at each corner. They are
written by scripts/model_params.py, which runs the bench at each corner and copies the parameter
file with a line that names the generator. It keeps the file when the block runs finished even
if the model runs failed. Run it after any change to a block that the table below lists.

## Parameters and their runs

| Keys | Run | How they are measured |
|---|---|---|
| vctrl_fast_v, vctrl_slow_v | none | The control window's ends as the pump's ladder places them, 0.6286 and 0.4898 of vdd below vdd |
| ring_b&lt;k&gt;_fast_hz, ring_b&lt;k&gt;_slow_hz | ring_0, ring_1 | Ring, replica, reference buffer and converters loaded as in the core, vctrl held by 2 pF to vdd through 1 MΩ. Four ring periods after the first, 2 ps maximum step with KLU. Eight points a deck, the two decks side by side. |
| vctrl_mid_v, hold_slow_v, hold_fast_v, clamp_fast_v, clamp_slow_v | levels | Operating points of the pump and filter: hold = 01, 10 and 11 for the three hold levels, then hold open with up held on at the top trim code, and with dn held on |
| icp_dn_a, trim_ratio_base, trim_ratio_bit&lt;j&gt; | pump | PFD, pump and filter with vctrl forced at mid-window through 1 mΩ. One lone edge latches dn, or up at code 0 and at each trim bit alone, and the current is averaged from 0.6 to 0.9 ns after it. Ratios are taken to the down current. |
| pfd_reset_s | pump | Width of the up pulse when the reference edge follows fb by 100 ps |
| c1_f, r_ohm, c2_f | none | Read from loop_filter in the corner's netlist, scaled by res_scale and cap_scale |
| pushing_pct_per_pct | pushing | The ring deck at the band and vctrl of N = 16, with vctrl held by the filter's capacitor to vdd and fed from a level that rides on vdd. Ten ring periods before the ripple starts are compared with ten around its first crest, a quarter period later, so the replica's and the reference buffer's lag is included. Signed: positive when the ring speeds up with the supply. |
| buffer_ps_per_mv | buffer | output_buffer into 20 fF, fed at 4 GHz with ring levels through 1 kΩ, at vdd ± 10 mV. Delay from the input pair's crossing to clk_out at half the supply. |
| detector_offset_s | detector | sampling_detector with equal ring-level pairs through 1 kΩ and a driven window, the reference pair leading by −2 to +2 ps in 0.5 ps steps. The threshold lies halfway between the two skews where early changes, so it is good to ±0.25 ps. |
| kappa | kappa probe and open-loop run | The kappa bench's own runs (benches/kappa_runs.py) at the band of N = 16, with vctrl held by the pump's hold at mid-window, where the preset puts N = 16. Five reference edges are planned at +10, −20, 0, +20 and −10 ps from the ring's own edge, and κ is the slope at zero of the bent fit a + κx + cx². |
| dip_v, dip_s | kappa open-loop run | vctrl at the first falling reference edge between windows, averaged over a ring period to take out the ring's ripple and measured against its straight line across ±0.5 ns. dip_s is the dip's area over its depth, so the model's rectangle moves the ring's phase as much as the real dip. |
| path_offset_s | kappa open-loop run | Median delay from ref_pfd to the reference pair's crossing, less the median delay from the ring pair's crossing to fb |

The kappa runs hold vctrl with the pump's hold rather than at the loop's own level, because the
ladder's taps are the only levels that the pump holds without a bench source on vctrl. The preset
picks the band that puts N = 16 nearest mid-window, so mid-window is the nearest tap.

The pushing run needs 18 ns of the ring because the ripple's crest comes a quarter of 50 ns after
it starts. Starting the run at the crest would be shorter, but the operating point there has no
lag in the replica or the reference buffer's filters, and it read less than a tenth as much at tt.

## CPU time

The block runs take two ngspice runs at a time, one thread each. The times below are CPU seconds
of the runs that made model/params/, three corners side by side on the machine. The kappa row
includes the kappa bench's operating points.

| Run | tt | ss | ff |
|---|---|---|---|
| ring (16 points) | 256 | 236 | 270 |
| pump | 26 | 23 | 28 |
| levels | 1 | 1 | 1 |
| pushing | 115 | 111 | 114 |
| buffer | 3 | 3 | 3 |
| detector | 24 | 20 | 18 |
| kappa probe and open-loop run | 274 | 279 | 265 |
| All block runs | 698 | 672 | 700 |

The model runs take well under a second each, and building the model about 40 s. The noise
budget's runs start as soon as the ring's frequencies give the operating point at N = 16, beside
the other block runs, two ngspice runs at a time, for about 200 to 290 s of CPU a corner. The
budget itself is summed once the parameter file is written. The loop bench
takes the ring's frequencies from its own preset and runs every other block run beside its loop
runs.

## Figures

The block runs are those of `make model-params` (scripts/model_params.py, which runs
`signoff sim signoff/mdll.toml model` at each corner), and every value is from the schematic. The
same values are in model/params/.

| Parameter | tt | ss | ff |
|---|---|---|---|
| vdd (V) | 0.700 | 0.665 | 0.735 |
| Window ends, fast and slow (V) | 0.260, 0.357 | 0.247, 0.339 | 0.273, 0.375 |
| Mid-window hold level (V) | 0.3000 | 0.2850 | 0.3150 |
| Fast and slow hold levels (V) | 0.2600, 0.3572 | 0.2470, 0.3392 | 0.2730, 0.3750 |
| Clamps, fast and slow (V) | 0.2323, 0.3856 | 0.1983, 0.3741 | 0.2450, 0.4043 |
| Band 0, fast and slow end (GHz) | 3.683, 2.441 | 2.896, 2.080 | 4.464, 2.926 |
| Band 1, fast and slow end (GHz) | 3.968, 2.653 | 3.141, 2.272 | 4.777, 3.163 |
| Band 2, fast and slow end (GHz) | 4.245, 2.861 | 3.380, 2.459 | 5.081, 3.392 |
| Band 3, fast and slow end (GHz) | 4.503, 3.052 | 3.602, 2.634 | 5.365, 3.604 |
| Band 4, fast and slow end (GHz) | 4.761, 3.246 | 3.825, 2.810 | 5.647, 3.817 |
| Band 5, fast and slow end (GHz) | 4.995, 3.419 | 4.027, 2.969 | 5.906, 4.009 |
| Band 6, fast and slow end (GHz) | 5.228, 3.592 | 4.227, 3.127 | 6.158, 4.197 |
| Band 7, fast and slow end (GHz) | 5.442, 3.750 | 4.412, 3.272 | 6.394, 4.371 |
| Down current (µA) | 31.51 | 78.53 | 27.89 |
| Up/down ratio at code 0 | 0.7037 | 0.7154 | 0.7028 |
| Ratio added by trim bits 0 to 6 | 0.0059, 0.0119, 0.0237, 0.0472, 0.0944, 0.1886, 0.3764 | 0.0060, 0.0119, 0.0236, 0.0465, 0.0928, 0.1846, 0.3648 | 0.0059, 0.0119, 0.0237, 0.0473, 0.0945, 0.1889, 0.3773 |
| PFD reset delay (ps) | 53.8 | 73.7 | 42.5 |
| C1, R, C2 (pF, Ω, pF) | 1.00, 500, 1.60 | 1.20, 600, 1.92 | 0.80, 400, 1.28 |
| Pushing (%/%) | −0.0058 | 0.0129 | −0.0345 |
| Output buffer (ps/mV) | −0.0357 | −0.0561 | −0.0225 |
| κ (band of N = 16: 4, 7, 1) | −0.048 | −0.069 | −0.006 |
| Path offset (ps) | 1.18 | 1.50 | 1.49 |
| Detector offset (ps) | 0.25 | 0.25 | 0.25 |
| Idle dip, depth (mV) and duration (ps) | 0.006, 67 | 0.005, 75 | 0.013, 73 |

κ is fitted to five reference edges, at +14.5, −17.7, −1.8, +21.4 and −11.6 ps from the ring's own
edge at tt, and at much the same offsets at ss and ff. Pushing at the band of N = 16 is small and
changes sign over the corners. The ripple bench, which runs a whole ripple period in bands 0 and
7, reads its magnitude there.

The model's figures come from the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us | 2.208 (N = 12, closure −T/2) | 2.424 (N = 16, closure +T/2) | 2.416 (N = 12, closure 0) |
| supply_jitter_ps | 0.636 (N = 16) | 2.689 (N = 16) | 3.389 (N = 16) |

The supply jitter is the peak-to-peak of the output edges under the ripple, less each edge
position's own fixed offset within the reference cycle, which the injection sets with or without
ripple. The figure against an ideal grid, that offset included, is printed as grid_jitter_ps.

## Model comparison in the loop bench

The loop bench starts the block runs above (less the ring runs, whose frequencies it takes from
its own preset) beside its loop runs. Once it has analysed its phase step at N = 16, it writes
model_params.txt, builds the model and runs its step scenario at the band and
trim code that the transistor loop used. The transistors' errors are taken less the cycle before
the step and the model's less its settled error, and model_error_pct compares the six cycles after
the step cycle, as the architecture's Verification section defines it. Both sequences are printed
beside it (n16_step_transistor_eNN_ps and n16_step_model_eNN_ps). When the model cannot be built or
run, the loop bench says why and prints no model_error_pct, so that row fails.

On the step of an earlier loop bench run at tt (N = 16, band 4, trim code 65, with the pump's
earlier reference and the kappa bench's earlier three-offset fit) and that run's ring
frequencies, the comparison's own block runs and the model's step scenario gave:

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Transistors (ps) | 20.79 | −7.13 | −3.00 | −2.07 | −1.30 | −0.98 | −0.68 |
| Model (ps) | 20.00 | −2.66 | −4.27 | −3.44 | −2.56 | −1.88 | −1.38 |

model_error_pct is 62.6 %, against the row's 20 %. The model's loop gain from the block runs is
0.231, where the fit to the transistors' step gives g = 0.326 and κ = +0.086 against the block
runs' −0.081. The same comparison with the fitted g and κ put into the recurrence gives 8.3 %, so
the difference lies in the parameters and not in the model's form. Two causes are open. The
ring's gain is taken from a straight line of ln f between the window's ends, which understates
the slope where the loop runs if the curve bends there. The open-loop κ, measured with vctrl on
the hold, has the other sign from the κ that the closed loop shows.

## Circuit fault of the model

The deliberate test bug tests/faults/pump_trim_bit6_stuck.patch ties trim bit 6's switch in the
pump's up source on. Applied with patch -p1 in a copy of the work tree, it carries an up/down
ratio of 1.080 at code 0 into the parameter file, the trim's search finds no change of the
decision, every lock run ends in error 2 and counts at 20 µs, and the lock_time row fails. signoff
plants it as a [[fault]] aimed at that row.

Swapping two trim weights was tried first and is not used. With bits 4 and 6 swapped the
parameter file carried trim_ratio_bit4 0.365 and trim_ratio_bit6 0.095, yet every run locked, on
code 79 or 96, in 2.184 µs against 2.252 µs, because the weights still span the same range and the
search settles on another code where the decision changes. Bits 5 and 6 swapped gave 2.324 µs.
