# Noise budget

The random jitter row (rj_ps, at most 3 ps rms from 10 kHz to 125 MHz) is an estimate. ngspice
has no periodic noise analysis and its devices are silent in a transient, so the model bench
builds a linear budget instead. Each noise source is measured as a density on the schematic at the
corner, carried to the timing of the output edges by its own transfer through the MDLL, and
integrated over the band around the 4 GHz carrier of N = 16. The jitter of a noiseless transient
is never reported as random jitter. A seeded noisy transient of the free ring checks the ring's
part outside CI (see Direct check of the ring's white noise below).

## Running it

The budget runs in the model bench (benches/model.py). Its runs start beside the block runs, once
the ring's frequencies give the operating point, and it is summed with the parameter values of
the bench's own block runs. It prints rj_ps, the part of each source and its CPU time, and writes
noise_budget.csv (phase noise by source) into the bench's folder:

| Figure | Meaning |
|---|---|
| rj_ps | Total rms jitter over 10 kHz to 125 MHz, N = 16 |
| rj_ring_ps, rj_ring_white_ps, rj_ring_flicker_ps | Ring, replica bias and mux stage, and its white and flicker parts |
| rj_pump_filter_ps | Pump current noise while it drives vctrl, and the filter resistor |
| rj_reference_ps | Reference buffer, from ref_in to the mux's reference pair |
| rj_output_buffer_ps | output_buffer into its 20 fF load |
| noise_g, noise_kappa, noise_band, noise_vctrl_v | Loop gain, κ and the ring's operating point that the budget used |
| noise_cpu_s | CPU time of every noise run, also given run by run |

You can run the budget alone against a parameter file, with the corner's sign-off header and
netlist and a folder that holds a .spiceinit loading the BSIM-CMG model:

```
SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... \
    python3 benches/noise.py model/params/tt.txt
```

doc/phase_noise.png is made by scripts/phase_noise_plot.py from the noise_budget.csv files of the
corners that you give it, and shows the corner with the largest rj_ps:

```
python3 scripts/phase_noise_plot.py DIR_TT/noise_budget.csv DIR_SS/noise_budget.csv DIR_FF/noise_budget.csv
```

## Method

The ring runs at the band and vctrl that the model presets for N = 16 (the band nearest
mid-window, vctrl interpolated on ln f between the window's ends), so it runs within 2% of
4 GHz. κ is taken from the parameter file, and g and a as the loop model takes them:
g = Kvco,rel · Icp / ((C1 + C2) · fref), with Kvco,rel the slope of ln f between the window's ends
in that band and Icp the down current, and a from R, C1 and C2.

| Source | Runs | How it reaches the output |
|---|---|---|
| Ring | A probe of 1.5 ns gives the ring's period. The ring deck then runs twice with the same sources, once with 20 differential and 8 common kicks of 0.05 fC into stage 3's outputs, one kick a cycle every 1.5 + 1/K periods so that the kicks of a set fall on the phases j/K, and once with the kicks at zero. .noise at 16 points of one cycle of that run gives the current noise into the mux stage's and stage 3's outputs, with every ring output held at its voltage at that point. | Timing shift per kick charge gives the impulse sensitivity. White noise adds in power over the cycle, var = T · mean(h² W) / 2 per ring cycle, and flicker adds in amplitude, mean(h √F)² / f. Stage 3 stands for stages 2 to 4. |
| Pump and filter | .noise of the pump with up and dn on, trim code 64, output held at vctrl | The noise charge of one window of the PFD's reset delay (pfd_reset_s) divided by Icp acts as an error that the pump adds to the integrator. The filter resistor's 4kTR · (C1 / (C1 + C2))² on vctrl acts through Kvco,rel as a white timing rate. |
| Reference path | One edge of ref_in through the bench driver into ref_buffer, loaded by the mux stage with sel high and by the detector's converter. At each node's crossing every node of the path is held and .noise reads the current noise into it. | A node charged by a current I over a window t (1.25 times its 10% to 50% time) moves by its noise charge over I. The edge time acts at the reference's own edge. |
| Output buffer | The same on output_buffer fed with ring levels through 1 kΩ | Added to every output edge alone |

The noise charge of a window is taken from the measured spectrum up to 100 GHz, weighted by the
window's sinc², so a source that rolls off within the window is not counted as white. Densities are
fitted as white plus flicker over 10 kHz to 100 MHz.

The MDLL's transfer is the recurrence of the architecture's Loop dynamics section, with every
source added where it acts. In reference cycle k, with the reference edge's error r[k], the ring's
timing walk d[k] over the cycle and the pump's error p[k]:

```
e[k]   = r[k+1] - r[k] - κ·e[k-1] - x[k] - d[k]
x[k+1] = x[k] + g·(a·(e[k] + p[k]) + (1 - a)·(e[k-1] + p[k-1]))
edge n = r[k] + κ·e[k-1] + (n / N)·x[k] + walk up to edge n
```

The response to a unit impulse of each source at each phase of the cycle is run until it has decayed,
and its spectrum is averaged over the phases: in power for white sources and in amplitude for slow
ones. tests/test_noise.py checks the result against a seeded walk of the same recurrence.

## Figures

All figures are from the schematic, through runs of benches/noise.py at each corner outside
signoff, with the corner's sign-off header and netlist and the committed parameter file
model/params/CORNER.txt. The machine ran four to six other simulations at the time. The whole
model bench at tt (`signoff sim signoff/mdll.toml model --corner tt`) printed the same figures
from its own block runs, with 247 s for the budget and 1070 s for the bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vctrl (V) | 4, 0.3063 | 6, 0.2637 | 2, 0.3355 |
| Ring period (ps) | 246.36 | 248.41 | 245.22 |
| g, κ, a | 0.182, −0.048, 0.923 | 0.296, −0.052, 0.889 | 0.224, −0.023, 0.951 |
| Ring white timing noise a cycle (fs) | 1090 | 1082 | 1086 |
| Differential sensitivity (ps/fC) | −12.6 to +13.1 | −11.9 to +12.4 | −11.5 to +12.0 |
| rj_ps | 2.373 | **2.416** | 2.341 |
| Ring (ps) | 2.340 | 2.380 | 2.311 |
| of which flicker (ps) | 0.004 | 0.002 | 0.012 |
| Pump and filter (ps) | 0.351 | 0.314 | 0.336 |
| Reference path (ps) | 0.178 | 0.260 | 0.153 |
| Output buffer (ps) | 0.063 | 0.090 | 0.051 |
| CPU time of the budget (s) | 203 | 204 | 265 |

The worst corner is ss at 2.42 ps, within the 3 ps row and the 2.5 ps stretch. The model bench in
the full sign-off run of commit cb0e26e, with its own block runs at each corner, printed rj_ps of
2.373, 2.416 and 2.341 ps at tt, ss and ff, the same to the last digit shown, with 246, 242 and
284 s of CPU for the budget.
doc/phase_noise.png was generated by scripts/phase_noise_plot.py from the noise_budget.csv files of
the three runs in the table, and shows ss. The ring takes almost all of it, about twice its 1.2 ps share in the
architecture's Budgets section. Its white noise walks for up to 16 ring cycles between
injections, about 1.1 ps rms a cycle, and the injection's reset turns it into the broad hump near
30 MHz. Flicker hardly counts, because the loop and the injection remove the slow part of the
ring's drift. The other sources are within their shares.

Most of the CPU time is the probe and the two kick runs (163 to 203 s together). The ring's
.noise runs take 22 to 44 s, since each analysis repeats the operating point, and the reference
path about 14 s. The budget must stay under 300 CPU seconds a corner, because CI runs the model
bench beside the whole loop, so a heavier load than these runs had leaves little margin.

## Direct check of the ring's white noise

The ring's white timing noise a cycle can be checked against a noisy transient of the free ring,
outside CI and outside signoff:

```
make ring-noise
```

The target runs benches/ring_noise.py at tt on the schematic (every block of circuits/, the kit's
7nm_TT.pm, 25 °C, vdd 0.7 V) in build/ring_noise_tt. It takes band 4 and vctrl 0.3063 V from
model/params/tt.txt exactly as the budget does, and repeats the budget's own ring runs: the probe, the
plain and kicked runs, and the held-node .noise at 16 points of a cycle, here at all four stages
rather than the mux stage and stage 3 alone. From these it recomputes the budget's white figure.

Each stage's outputs then get two current sources, one differential and one common, as the budget
splits the noise. A source's density at each of the 16 points is the white part of that point's
held-node noise, as the budget fits it below 100 MHz. The density follows the stage through the
cycle by a table keyed on its state angle, atan of the output's over the input's differential
voltage, which turns through π every half cycle, so the sources stay on the stage's own phase
however far the ring walks. The sources draw unit samples 1 ps apart (250 times the ring frequency)
from numpy's generator with seed 16, scaled to a deviation of √(W / 2Δ) for a density W and a spacing
Δ, which gives W below 1/Δ once the samples are joined by straight lines. ngspice reads them through
a filesource, because trnoise cannot be seeded.

The noisy run and its control are the same deck, with the sources' scale set to 1 and 0. Both run
500 cycles after 2 ns of settling, with a 1 ps maximum step. The figure is the rms timing error that
accumulates over 4 cycles of stage 4's rising crossings, divided by √4, which is the timing variance
added a cycle that the budget gives. Its standard error is taken from the spread over 20 blocks of
the run. The target fails if the control walks by more than a tenth of the noisy run.

| Figure (fs, tt, schematic) | Value | Run |
|---|---|---|
| Direct, white timing noise a cycle | 1160 ± 45 | noisy run of `make ring-noise`, 500 cycles, seed 16 |
| Direct, rms period | 1160 | the same run |
| Control, timing walk a cycle | 31 | control run of `make ring-noise` |
| Budget estimate, white timing noise a cycle | 1090 (1089.5) | benches/noise.py at tt, and its recomputation inside `make ring-noise` |
| Budget estimate with each stage's own density | 1090 (1089.9) | recomputation inside `make ring-noise` |

The direct run is 6 % above the budget's estimate, 1.6 times its own standard error of 45 fs, and
well within 30 %. The accumulated error over 1, 2, 8 and 16 cycles gives 1160, 1153, 1185 and
1128 fs a cycle, so the walk is white. The control's own walk (16 fs rms period, growing with the
lag) is the slow settling of the ring from its initial condition, not noise. The budget's impulse
sensitivity sum, the kicked stage standing for the others, and the half-cycle combination of the
densities are confirmed by this check.

The check does not test the sizing itself, because both sides share it. Each stage's sources are
independent of the others and their differential and common parts of each other, as in the budget,
although the replica bias reaches every stage through vbn at once. The white level is taken from the
held-node noise below 100 MHz and carried up to the sample rate.

The figures are from a `make ring-noise` run of the script as committed in 31c74bd, which printed them all and wrote them
to ring_noise.txt in its folder. It took 3490 s of CPU, 31.6 minutes of wall time on two cores with
the machine at a load of about 10. The two 126 ns transients took 1619 and 1625 s of it and the
budget's own runs 242 s. An earlier run of the same deck and seed gave the same figures to the last
digit shown.

## Limits of the estimate

- Stage 3's impulse sensitivity stands for every stage, the mux stage included.
- The differential and common parts of a stage's noise are taken as uncorrelated, and the flicker
  of a node pair as one process whose amplitude the bias scales.
- Each kick is read over the half cycle before the next, where its shift had settled to within
  4 to 6% of the largest shift. Kicks of 0.1 fC at tt gave the same sensitivity within 3% at its
  peaks, so the kicks are small enough to be linear.
- The pump drives vctrl only for the reset delay. The settled PFD offset that the trim sets (up to
  a few ps) lengthens one pulse and is not counted.
- The reference source's own jitter is not part of the IP and is not counted. The reference
  buffer's branch to the PFD (ref_pfd) is left out, since it reaches the output only through the
  loop gain.
- The filter resistor is counted below the ripple pole only.
