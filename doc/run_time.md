# Sign-off run time

The sign-off run is `bash .ci/run` on a clean clone: it installs the Python packages, checks the
configuration and the netlists, runs the unit tests, then `signoff run signoff/mdll.toml`, and
prints its wall time and the CPU time of every process it ran. signoff starts up to eight bench
runs at a time, one a core, in the order of the configuration's rows, and then reruns each planted
fault's row. A command bench counts as one run but starts several ngspice processes of its own, so
the machine is loaded well past eight processes for most of the run.

The last full run is `bash .ci/run` on a clean clone of commit eebc93d. It took 3361 s (56
minutes) of wall time on 8 cores and 317 minutes of CPU (314.9 user and 2.1 system, as `times`
printed them). The spec check ended OPEN after 2901 s (48 minutes), with 24 of 28 items passed and
the other four listed in signoff/pending, and the four planted faults' reruns then took 438 s
(7.3 minutes), each failing its row. The loop benches ended 38 to 40 minutes after the start.
Other simulations used up to four of the eight cores during its first 25 minutes.

That run was made on another machine than the full run of commit 5d77939 (5792 s and 694
CPU-minutes), which ran the same decks at about twice the CPU time: the loop's N = 16 settling run
at tt, whose deck has not changed, took 14.2 CPU-minutes in place of 30.1. Times from the two
machines are therefore not compared, and each cut below is measured by its time points.

## Against the plan

The plan's budget is the whole run within 60 minutes on 8 cores, and a whole-loop chain within 25
CPU-minutes. Both were met on the machine of the run of commit eebc93d, which took 56 minutes, with
its longest chain (N = 16 at ff) at 21.0 CPU-minutes. CI's own run at the landing of commit 109511f,
the last before these cuts, took 4835 s (81 minutes) on CI's machine, so the budget still depends on
the machine and stays listed in signoff/pending. On the machine of the earlier runs neither was met,
and neither could be while the loop runs as the design review fixed it: 22 compared cycles at a 2 ps step (D4), N = 16 as the whole transistor loop at every
corner (Q4) and every ratio whole at tt for lock_typical. The loop benches alone took 312
CPU-minutes in the run of commit 5d77939, which is 39 minutes of all 8 cores. An hour on 8 cores is 480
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
on that machine, about 4 %.

Attempt 3's loop chains took 20 to 23 % less CPU than the same chains in the run of commit
6f4e336, with no change to the loop, most likely because fewer processes shared the machine
(no kappa runs at ss and ff, and the shorter flow).

## The hold ladder's window

Moving the hold ladder's taps to shares of vdd lengthens some runs without adding a check. The
window's slow end lies 17 mV further out at tt and 16 mV at ss, and the fast end 22 mV further in
at ss and 22 mV further out at ff, so the ring bench's, the model's and the loop's ring runs at
those ends run slower or faster rings for the same number of cycles. The model bench's slow-end
ring runs stop at 3.2 ns in place of 2.8 ns on their first point, the kappa bench places band 0's
slow-end edges a second time at tt, and the injection bench runs 40 ps further past each select
window. None of these was measured by time points against the run before it. The full run of
commit 26f6f19 on a clean clone took 4385 s for its spec check while the crossing runs and the
tuning plot's runs shared the machine, so its length is not compared with the run of commit
eebc93d below, whose tables stay as they were.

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

The tables below are those of the full run of commit eebc93d, after these cuts.

<!-- run time: generated by scripts/run_time.py -->
| Bench | Corner | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| ring | ff | 0.0 | 21.9 | one process |
| ring | ss | 0.0 | 24.3 | one process |
| ring | tt | 0.0 | 22.1 | one process |
| loop | ff | 0.0 | 39.6 | 50.9 |
| model | ss | 0.0 | 40.1 | 8.9 |
| loop | tt | 0.0 | 39.1 | 59.7 |
| loop | ss | 0.0 | 38.4 | 48.5 |
| model | tt | 0.0 | 39.8 | 8.8 |
| model | ff | 21.9 | 22.1 | 8.9 |
| injection | tt | 22.1 | 16.9 | 6.2 |
| injection | ss | 24.3 | 15.3 | 6.1 |
| injection | ff | 38.4 | 7.3 | 5.8 |
| logic | tt | 39.0 | 0.5 | one process |
| bringup | tt | 39.1 | 0.2 | one process |
| flow | tt | 39.3 | 9.0 | 8.0 |
| kappa | tt | 39.5 | 7.8 | 10.4 |
| divider | tt | 39.6 | 1.6 | one process |
| divider | ss | 39.6 | 1.6 | one process |
| divider | ff | 39.8 | 1.6 | one process |
| ripple | tt | 40.1 | 4.7 | one process |
| ripple | ss | 41.1 | 4.5 | one process |
| ripple | ff | 41.2 | 4.8 | one process |
| detector | tt | 41.4 | 1.3 | one process |
| detector | ss | 42.6 | 1.1 | one process |
| detector | ff | 43.7 | 1.0 | one process |

The last bench run to end was flow at tt, 48.3 minutes after the first started.

The planted faults' reruns, each the rows that its fault must fail, at every corner of those rows.

| Fault | Bench runs | Started (min) | Wall (min) | CPU (min) |
|---|---|---|---|---|
| detector_reference_swapped | detector ff, detector ss, detector tt | 48.4 | 0.9 | one process a run |
| pump_trim_bit6_stuck | model ff, model ss, model tt | 48.4 | 7.3 | 22.6 |
| flow_hold_margin_sign | flow tt | 48.4 | 5.4 | 7.8 |
| logic_skip_end_check | logic tt | 48.4 | 0.4 | one process a run |

The last fault's rerun ended 55.6 minutes after the first bench run started.

CPU minutes of each loop chain's runs. The main run is the settling run, with the step at
N = 16, or the substitute's ten transistor cycles.

| Corner | N | Run | Preset | Warm | Realign | Trial | Behavioural | Main | Chain |
|---|---|---|---|---|---|---|---|---|---|
| ff | 12 | substitute | 2.2 | 2.2 | 0.9 |  | 1.3 | 6.1 | 12.6 |
| ff | 14 | substitute | 2.1 | 2.2 | 1.0 |  | 1.3 | 6.2 | 12.8 |
| ff | 16 | whole | 2.2 | 2.2 | 1.0 | 0.9 |  | 14.7 | 21.0 |
| ss | 12 | substitute | 2.0 | 2.1 | 0.9 |  | 1.2 | 5.7 | 12.0 |
| ss | 14 | substitute | 2.0 | 2.2 | 0.9 |  | 1.3 | 5.9 | 12.3 |
| ss | 16 | whole | 2.1 | 2.2 | 0.9 | 0.8 |  | 13.7 | 19.7 |
| tt | 12 | whole | 2.1 | 2.3 | 0.9 | 0.8 |  | 11.0 | 17.1 |
| tt | 14 | whole | 2.1 | 2.2 | 1.0 | 0.9 |  | 11.5 | 17.7 |
| tt | 16 | whole | 2.1 | 2.3 | 1.0 | 0.9 |  | 14.2 | 20.4 |
<!-- end of run time -->
