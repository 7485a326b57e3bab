# Sign-off run time

The sign-off run is `bash .ci/run` on a clean clone: it installs the Python packages, checks the
configuration and the netlists, runs the unit tests, then `signoff run signoff/mdll.toml`, and
prints its wall time and the CPU time of every process it ran. signoff starts up to eight bench
runs at a time, one a core, in the order of the configuration's rows, and then reruns each planted
fault's row. A command bench counts as one run but starts several ngspice processes of its own, so
the machine is loaded well past eight processes for most of the run.

The last full run is `bash .ci/run` on a clean clone of commit 5d77939. It took 5792 s (96.5
minutes) of wall time on 8 cores and 694 minutes of CPU (690.8 user and 3.5 system, as `times`
printed them). The spec check ended OPEN after 4824 s (80 minutes), with 24 of 28 items passed and
the other four listed in signoff/pending, and the four planted faults' reruns then took 933 s
(15.5 minutes), each failing its row. The loop benches ended 62 to 66 minutes after the start.

## Against the plan

The plan's budget is the whole run within 60 minutes on 8 cores, and a whole-loop chain within 25
CPU-minutes. Neither is met, and neither can be met while the loop runs as the design review
fixed it: 22 compared cycles at a 2 ps step (D4), N = 16 as the whole transistor loop at every
corner (Q4) and every ratio whole at tt for lock_typical. The loop benches alone took 312
CPU-minutes in the run above, which is 39 minutes of all 8 cores. An hour on 8 cores is 480
CPU-minutes for the whole run, faults included, so the other benches and the faults' reruns would
have to fit in about 170 CPU-minutes, where they took about 370. A whole chain also runs its
ngspice runs one after another, so the longest, N = 16 at ff with 41.9 and 43.2 CPU-minutes in the last two full runs, takes at least
that long on a free core.

Each whole-core run is CPU-bound in the BSIM-CMG evaluation, 13 to 17 CPU-s for every ns of the
core at a 2 ps step by the machine's load, so a run is cut only by fewer points or fewer runs. Where these were tried,
they are listed in Design failures (Sign-off run time): a 3 ps step stopped at ff, and 2.5 ps saved
10 %. The benches share no results, so the model's block runs are made by both the model and the
loop bench at every corner.

| Attempt | Run | Wall time | What changed before it |
|---|---|---|---|
| 1 | full sign-off run of commit cb0e26e | 113 minutes | the first loop at every corner, with the kappa sweep of every band |
| 2 | CI's own run at the landing of commit a94c3af | 6454 s (107.6 minutes) | the two-run substitute for N = 12 and 14 at ss and ff, the step in the settling run, one trial run, the kappa bench on its bounding bands at tt, the detector fault on the detector bench, the layout fault at a release only, and the longer independent benches below the loop's priority |
| 3 | full sign-off run of commit d2502f0 on a clean clone | 5599 s (93.3 minutes), 680 CPU-minutes | the flow routed to M5 with the global route's pin access and without its own reports (flow CPU from 29.8 to 16.4 minutes), the model's ring runs four decks at a time, and the layout fault planted in the run again |

CI's own run at the landing of commit 67e452e, which adds printed figures to the loop bench and
changes no deck, took 5849 s. The full run of commit 5d77939, which moves the benches' shared
helpers into one module and adds the ring noise target outside the run, changes no deck either
and took 5792 s. Every row's figure equals the one of attempt 3, and its benches took 0 to
4 CPU-minutes more each, so these runs are not attempts and show the spread of the run's length
on this machine, about 4 %. The tables below are those of the run of commit 5d77939.

Attempt 3's loop chains took 20 to 23 % less CPU than the same chains in the run of commit
6f4e336, with no change to the loop, most likely because fewer processes shared the machine
(no kappa runs at ss and ff, and the shorter flow).

## What sets the length

The whole transistor loop sets the run's length. Each ratio that runs whole is one chain of
ngspice runs that cannot overlap: the preset runs, the warm run, the realignment run and the
settling run of 22 compared cycles (with the 20 ps step after it at N = 16). Its settling run alone
takes about 100 ns of the whole core at a 2 ps step. Every run of the loop bench keeps the default
priority, and the kappa, model, injection and flow benches run at niceness 10, so that the chains
keep most of their cores while the machine is loaded. Each bench's time limit is sized for that
load.

The faults' reruns start once the spec check has ended. signoff gives each fault 2 of the 8 cores,
so the pump fault's model bench runs at two corners and then at the third, and sets their length.
The layout fault's flow run ends within it.

These changes cut the run from the 113 minutes of the full sign-off run of commit cb0e26e:

| Change | Effect |
|---|---|
| N = 12 and 14 at ss and ff take the two-run substitute | four whole chains become a behavioural settling run and ten transistor cycles each |
| The step is taken in the N = 16 settling run after its compared cycles | no separate step run, and no snapshot of every node at the settling run's end |
| The warm start takes one trial run of the first cycle | in place of up to four |
| The kappa bench runs bands 0 and 7, which bound \|κ\|, at both window ends at tt | 4 cases in place of 16; ss and ff run by `make kappa`, because at three corners the bench took the run past CI's limit |
| The detector fault reruns the detector bench | it no longer needs the injection bench |
| The flow routes to M5, takes the global route's pin access and skips its own reports | 16.4 CPU-minutes in place of 29.8, so the layout fault's rerun ends within the pump fault's |
| The model's ring runs go four decks at a time | its kappa runs, which wait for them, start sooner |
| The kappa, model, injection and flow benches run below the loop's priority | the chains are slowed less by benches that are not waited for |

## Measured times

The tables below are written by scripts/run_time.py from the run's folder. Wall times run from the
start to the end of each bench run, read from its files. CPU times are those that each command
bench prints of its own ngspice runs. A deck bench is one ngspice process, whose CPU time is at
most its wall time.
The ring bench at tt, run alone by `signoff sim` on commit a94c3af while other work used about
five of the eight cores, took 1718 CPU-s (28.6 minutes) in its one process, so the ring benches
are about 86 of the run's CPU-minutes.

The ring bench's runs were shortened after that run (commit 6f49e91): two skipped cycles in place
of three, each run nine cycles of a guess taken from the previous point in place of eleven of the
band's first point, and no tail after the pushing runs' last measured edge. Run by `signoff sim`
at each corner against the bench of commit c8930a7, its time points fell from 105790 to 79208 at
tt, from 117092 to 89814 at ss and from 97531 to 72353 at ff, 23 to 26 % fewer, and every printed
figure moved by under 0.01 % in frequency, 0.04 % in gain and 0.0002 %/% in pushing. Its CPU time
was measured at each corner too (1522.7 s before and 897.9 s after at tt), but the machine's load
moved between 3 and 17 during those runs, so the cut of about 23 % of the bench's CPU, roughly 6
CPU-minutes a corner, is taken from the time points. CI's own run at the landing of that cut
(commit 109511f) took 4835 s.

Four more runs were shortened after it, each by fewer time points with every printed figure kept.
Each pair below was run by `signoff sim` (or the bench's own function in signoff's environment) on
the schematic, before and after the change, on a machine shared with other work at loads of 1 to 9,
so the time points are the firmer measure.

| Runs | Change | Time points, before and after | CPU-s, before and after | Figures |
|---|---|---|---|---|
| divider bench | two counts checked at each clock step in place of four, the first after the enable and one whole count | 48104 and 26264 at every corner | tt 175.1 and 98.4, ss 200.4 and 102.8, ff 185.6 and 95.1 | unchanged, but fb_delay at ss and ff moved by 0.001 ps |
| model bench's ring runs | a run after a slower point in the same deck stops one period after that point's last measured edge | tt 20944 and 16334, ss 20944 and 17849, ff 20944 and 15339 | tt 115.8 and 96.9, ss 116.1 and 97.5, ff 138.0 and 109.0 | ring frequencies identical |
| loop bench's preset ring runs | two decks, one a window end, that climb the bands with the same stop rule, in place of eight two-point decks | tt 36144 and 22731, ff 36144 and 21115 | tt 220.8 and 133.8, ff 249.5 and 130.8 | frequencies, bands and vctrl identical |
| kappa bench's measured runs | stop 50 ps after the closing reference edge reaches the PFD in place of 150 ps | tt 45976 and 45776, ff 39835 and 39635 | moved with the load more than with the cut | identical |

Scaled to the run of commit 5d77939, the divider saves about 10.5 CPU-minutes, the model bench's
ring runs about 4.5 (counting the pump fault's three reruns) and the loop's preset about 5 to 8,
about 21 CPU-minutes in all. The kappa bench's cut is under 1 %. The model bench at tt took
456.4 CPU-s in place of 487.4 with every other printed figure identical, and passed at ss and ff.
The loop bench as a whole and the model bench's kappa runs were not rerun for these pairs. A 3 ps
step in the ripple bench was tried and set aside (Design failures, Sign-off run time).

The tables below are still those of the full run of commit 5d77939, before these cuts.

<!-- run time: generated by scripts/run_time.py -->
| Bench | Corner | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| ring | ff | 0.0 | 41.5 | one process |
| ring | ss | 0.0 | 44.0 | one process |
| ring | tt | 0.0 | 42.2 | one process |
| loop | tt | 0.0 | 63.7 | 117.8 |
| loop | ss | 0.0 | 62.3 | 94.9 |
| model | tt | 0.0 | 59.7 | 18.2 |
| model | ss | 0.0 | 59.8 | 17.8 |
| loop | ff | 0.0 | 65.7 | 99.4 |
| model | ff | 41.5 | 24.5 | 19.3 |
| injection | tt | 42.2 | 17.2 | 11.9 |
| injection | ss | 44.0 | 16.3 | 12.0 |
| injection | ff | 59.4 | 12.6 | 12.9 |
| logic | tt | 59.7 | 1.0 | one process |
| bringup | tt | 59.8 | 0.4 | one process |
| flow | tt | 60.3 | 19.6 | 20.0 |
| kappa | tt | 60.3 | 17.0 | 25.5 |
| divider | tt | 60.7 | 7.8 | one process |
| divider | ss | 62.3 | 7.9 | one process |
| divider | ff | 63.7 | 7.9 | one process |
| ripple | tt | 65.7 | 11.7 | one process |
| ripple | ss | 65.9 | 11.4 | one process |
| ripple | ff | 68.5 | 11.9 | one process |
| detector | tt | 70.2 | 3.1 | one process |
| detector | ss | 71.6 | 2.5 | one process |
| detector | ff | 72.0 | 2.4 | one process |

The last bench run to end was ripple at ff, 80.4 minutes after the first started.

The planted faults' reruns, each the rows that its fault must fail, at every corner of those rows.

| Fault | Bench runs | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| flow_hold_margin_sign | flow tt | 80.4 | 11.1 | 17.9 |
| pump_trim_bit6_stuck | model ff, model ss, model tt | 80.4 | 15.5 | 54.3 |
| detector_reference_swapped | detector ff, detector ss, detector tt | 80.4 | 2.3 | one process a run |
| logic_skip_end_check | logic tt | 80.4 | 1.0 | one process a run |

The last fault's rerun ended 95.9 minutes after the first bench run started.

CPU minutes of each loop chain's runs. The main run is the settling run, with the step at
N = 16, or the substitute's ten transistor cycles.

| Corner | N | Run | Preset | Warm | Realign | Trial | Behavioural | Main | Chain |
|---|---|---|---|---|---|---|---|---|---|
| ff | 12 | substitute | 3.8 | 4.0 | 1.9 |  | 2.6 | 11.5 | 23.8 |
| ff | 14 | substitute | 3.7 | 4.2 | 1.9 |  | 2.6 | 11.7 | 24.1 |
| ff | 16 | whole | 3.8 | 4.5 | 1.9 | 1.9 |  | 31.1 | 43.2 |
| ss | 12 | substitute | 3.5 | 4.1 | 1.8 |  | 2.7 | 11.3 | 23.3 |
| ss | 14 | substitute | 3.6 | 4.2 | 1.9 |  | 2.6 | 11.2 | 23.6 |
| ss | 16 | whole | 3.5 | 4.3 | 1.9 | 1.5 |  | 29.0 | 40.2 |
| tt | 12 | whole | 3.7 | 4.3 | 1.8 | 1.5 |  | 22.8 | 34.0 |
| tt | 14 | whole | 3.7 | 4.4 | 1.8 | 1.6 |  | 23.0 | 34.5 |
| tt | 16 | whole | 3.7 | 4.1 | 1.9 | 1.6 |  | 30.1 | 41.4 |
<!-- end of run time -->
