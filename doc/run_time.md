# Sign-off run time

The sign-off run is `bash .ci/run` on a clean clone: it installs the Python packages, checks the
configuration and the netlists, runs the unit tests, then `signoff run signoff/mdll.toml`, and
prints its wall time and the CPU time of every process it ran. signoff starts up to eight bench
runs at a time, one a core, in the order of the configuration's rows, and then reruns each planted
fault's row. A command bench counts as one run but starts several ngspice processes of its own, so
the machine is loaded well past eight processes for most of the run.

The last full run is `bash .ci/run` on a clean clone of commit d2502f0. It took 5599 s (93.3
minutes) of wall time on 8 cores and 680 minutes of CPU (676.4 user and 3.4 system, as `times`
printed them). The spec check ended OPEN after 77 minutes, with 24 of 28 items passed and the other
four listed in signoff/pending, and the four planted faults' reruns then took 15.8 minutes, each
failing its row. The loop benches ended 62 to 66 minutes after the start.

## Against the plan

The plan's budget is the whole run within 60 minutes on 8 cores, and a whole-loop chain within 25
CPU-minutes. Neither is met, and neither can be met while the loop runs as the design review
fixed it: 22 compared cycles at a 2 ps step (D4), N = 16 as the whole transistor loop at every
corner (Q4) and every ratio whole at tt for lock_typical. The loop benches alone took 312
CPU-minutes in the run above, which is 39 minutes of all 8 cores. An hour on 8 cores is 480
CPU-minutes for the whole run, faults included, so the other benches and the faults' reruns would
have to fit in about 170 CPU-minutes, where they took about 370. A whole chain also runs its
ngspice runs one after another, so the longest, N = 16 at ff with 41.9 CPU-minutes, takes at least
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
changes no deck, took 5849 s. It printed no more than its time, so the tables below stay those of
attempt 3.

The landed run of attempt 2 printed no more than its time, and the run of commit 6f4e336 before it
(kappa at every corner and the layout fault) was not run to its end, so the tables below are those
of attempt 3. Its loop chains took 20 to 23 % less CPU than the same chains in the run of commit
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

<!-- run time: generated by scripts/run_time.py -->
| Bench | Corner | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| ring | ff | 0.0 | 43.9 | one process |
| ring | tt | 0.0 | 43.5 | one process |
| ring | ss | 0.0 | 46.1 | one process |
| loop | ss | 0.0 | 61.7 | 94.7 |
| model | tt | 0.0 | 60.0 | 17.6 |
| loop | tt | 0.0 | 65.5 | 117.5 |
| model | ss | 0.0 | 60.4 | 17.7 |
| loop | ff | 0.0 | 65.9 | 99.8 |
| model | ff | 43.5 | 22.2 | 17.6 |
| injection | tt | 43.9 | 15.9 | 11.2 |
| injection | ss | 46.1 | 14.6 | 11.1 |
| injection | ff | 59.8 | 10.4 | 11.2 |
| logic | tt | 60.0 | 0.9 | one process |
| bringup | tt | 60.4 | 0.3 | one process |
| flow | tt | 60.7 | 16.3 | 16.4 |
| kappa | tt | 60.7 | 13.9 | 21.6 |
| divider | tt | 60.9 | 6.0 | one process |
| divider | ss | 61.7 | 6.3 | one process |
| divider | ff | 65.5 | 6.6 | one process |
| ripple | tt | 65.8 | 9.1 | one process |
| ripple | ss | 65.9 | 8.7 | one process |
| ripple | ff | 66.9 | 9.5 | one process |
| detector | tt | 68.0 | 2.6 | one process |
| detector | ss | 70.2 | 1.9 | one process |
| detector | ff | 70.6 | 2.0 | one process |

The last bench run to end was flow at tt, 77.0 minutes after the first started.

The planted faults' reruns, each the rows that its fault must fail, at every corner of those rows.

| Fault | Bench runs | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| pump_trim_bit6_stuck | model ff, model ss, model tt | 77.0 | 15.8 | 55.3 |
| flow_hold_margin_sign | flow tt | 77.0 | 11.3 | 18.5 |
| detector_reference_swapped | detector ff, detector ss, detector tt | 77.0 | 2.2 | one process a run |
| logic_skip_end_check | logic tt | 77.0 | 1.0 | one process a run |

The last fault's rerun ended 92.7 minutes after the first bench run started.

CPU minutes of each loop chain's runs. The main run is the settling run, with the step at
N = 16, or the substitute's ten transistor cycles.

| Corner | N | Run | Preset | Warm | Realign | Trial | Behavioural | Main | Chain |
|---|---|---|---|---|---|---|---|---|---|
| ff | 12 | substitute | 4.4 | 3.9 | 1.7 |  | 2.6 | 11.5 | 24.1 |
| ff | 14 | substitute | 4.2 | 4.0 | 1.8 |  | 2.6 | 12.0 | 24.6 |
| ff | 16 | whole | 4.3 | 4.1 | 1.8 | 1.6 |  | 30.1 | 41.9 |
| ss | 12 | substitute | 3.9 | 4.0 | 1.6 |  | 2.9 | 10.9 | 23.4 |
| ss | 14 | substitute | 4.0 | 4.0 | 1.7 |  | 2.8 | 11.2 | 23.8 |
| ss | 16 | whole | 4.1 | 4.2 | 1.6 | 1.5 |  | 27.2 | 38.5 |
| tt | 12 | whole | 4.2 | 4.2 | 1.7 | 1.4 |  | 21.3 | 32.8 |
| tt | 14 | whole | 4.2 | 4.0 | 1.7 | 1.5 |  | 22.8 | 34.2 |
| tt | 16 | whole | 4.2 | 4.1 | 1.7 | 1.5 |  | 29.9 | 41.3 |
<!-- end of run time -->
