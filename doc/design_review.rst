Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and reported only faults that they could show.
A second reading of the plan added three cases (S1 to S3). The first transistor loop was then
reviewed on its netlists and runs (L1 to L8), and the revised plan once more (D1 to D5). After
the logic, the model and the corners had landed, the design of commit 5c4677e was rerun at tt and
ff with its own loop bench, and its waveforms, netlists, sign-off configuration and documents were
read again (M1 to M12). The plan revised after M1 to M11 was then read once more (Q1 to Q6). The
table gives each failing case, its severity, the fix, and the test or run that covers it. A row
marked *planned* names the part that it waits for, which is listed in signoff/pending until it
exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector timed the ring edge against a CMOS copy of the reference, while the injected
       edge comes through the ring-level driver, which follows vctrl and N. At ss the static error
       after trim stayed at 6 to 10 ps (spur −29 to −32 dBc). Mux pair mismatch was not budgeted.
     - serious
     - The detector races ref_p/ref_n against the mux's ring input through two identical
       converters into an arbiter. ref_buffer's last stage copies delay_stage with stage 4's load.
     - Circuits: sampling_detector, ref_buffer. The injection bench over seeds at every corner,
       N = 12 and 16, both window ends, rows static_error and trim_unbalanced. Both are missed
       (listed in signoff/pending): the trim leaves the edge 5 to 8 ps early, from the mux pairs'
       own delay difference, which the detector does not see.
   * - R2
     - An up-only trim of ±25% could not reach the offsets that a 10% pump drift needs, so the trim
       railed and raised error 2 at an ordinary lock point.
     - serious
     - A servo holds Iup/Idn within 3% across the window. The trim is 7 bits from 0.70 to 1.45.
     - Circuit: charge_pump, with the pump bench's trim and mismatch figures. The injection bench's
       row trim_on_rail, with no sample on code 0 or 127 at any corner (met).
   * - R3
     - A symmetric load gives Kvco,rel of 3 to 12 /V and varies 3 to 4 times across the window,
       so the loop gain reached 0.7 to 3.4 and the loop could go unstable.
     - serious
     - The control window lies on the low-gain end. C1 and Icp are set from the measured Kvco,rel
       so that g stays between 0.14 and 0.5.
     - Ring bench (kvco at both window ends of every band and corner) and the loop-gain table of
       the design notes. With g taken on C1 + C2 and the pump's reference following temperature,
       g runs from 0.14 to 0.37 over the corners, except near code 0 where the up current sets it. The loop bench fits g and κ to its step response
       with the injected loop's recurrence (L6).
   * - R4
     - A lock test of ±5 ps at the PFD fails a correct loop, because the trim holds a deliberate
       offset at the PFD.
     - serious
     - Lock is judged by settling: change under 0.5 ps a cycle, within 1 ps of its mean, the mean
       within the trim's reach, vctrl steady and an exact count.
     - Unit tests of the lock measurement (constant 8 ps offset locked, decaying error not
       locked, one extra ring cycle not locked, garbled input fails). *Planned*: a loop run with
       6 ps added to the fb path.
   * - R5
     - Waits sized for g = 0.25 leave the trim deciding on the transient at g = 0.08, which raises a
       false error 2.
     - serious
     - Every wait is sized for g_min = 0.14.
     - Logic bench: trim at g_min with the decision's balance at codes 32, 64 and 96 ends within
       one code, with no error 2, inside 3 µs.
   * - R6
     - The loop closed with the divider at a random phase, so the reference missed the select
       window in most closures.
     - serious
     - div_en is released on a reference edge.
     - Logic bench: closures at ±T/2 and ±0.9T at g_min and g_max lock within 3 µs. The model
       bench takes lock_time as the worst of N = 12, 14, 16 and closures of 0, ±T/2 and ±0.9T.
   * - R7
     - Nothing bounded vctrl. At the rail the ring outran the divider, which dropped counts and held
       vctrl at the rail.
     - serious
     - A clamp keeps vctrl within 30 mV of the window. The divider counts right at the clamp in
       every band and corner, with 10% margin.
     - Ring bench (frequency at the clamp of every band), divider bench (highest frequency counted
       right), and the goal divider_clamp_margin of at least 1.1. *Planned*: a model case starting at
       the clamp at ss, N = 16, band 7.
   * - R8
     - Counts at mid-window alone make band 0 read fast at ff for 3.0 GHz although the window's end
       reaches it, so error 1 is false or never raised.
     - serious
     - A search ending on band 0 fast or band 7 slow counts once more at that end of the window.
     - Logic bench: band 0's bottom at 0.99 and band 7's top at 1.01 of the target lock, and at
       1.01 and 0.99 raise error 1. The logic fault that skips this check is caught by it.
   * - R9
     - The band plan's numbers disagreed, and a 25% spread left band 7 under 4.0 GHz at ss.
     - serious
     - The band plan is stated as margins (4.2 GHz at ss, 2.85 GHz at ff), with the spread from the
       ring bench.
     - Ring bench at tt, ss and ff. *Planned*: the crossings run.
   * - R10
     - A whole-loop transistor run was budgeted at 15 CPU-minutes but can take hours, and then
       signoff fails on a time-out.
     - serious
     - No kit cells inside the loop. A 20 ns run is measured first, and the two-run substitute is
       used if a corner would pass 30 minutes.
     - The 20 ns run recorded in the design notes (384 s of CPU at tt), and the rusage of every
       loop run, which the loop bench prints. With the warm start, KLU and a 2 ps step a main run
       of 22 compared cycles takes about 1550 s of CPU at tt, but a whole corner passes 30 minutes,
       so N = 12 and 14 at ss and ff take the two-run substitute (M8, doc/run_time.md).
   * - R11
     - A lost reference stopped the ref_clk domain, so locked stayed high and hold could not be set.
     - moderate
     - The pclk-domain loss flag resets the sequencer at once.
     - Logic bench: ref_clk stopped while locked gives locked low, hold at mid-window and error 3
       at the loss flag, and lock again once the reference returns.
   * - R12
     - An exact fb/ref count comparison reads W−1, W or W+1 at random and raises a false error 4.
     - moderate
     - Counts sampled on the falling edge of ref_clk, with one count of tolerance.
     - Logic bench: fb jittered ±3 ps over 10\ :sup:`4` windows raises no error 4, and a slip of
       two fb counts in a window raises it. One count is inside the tolerance by design.
   * - R13
     - fb_clk can reach 625 MHz at ff, past a 2.0 ns constraint.
     - moderate
     - The flow times fb_clk at 1.4 ns.
     - The flow bench, rows setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast
       and route_violations, on the routed layout with fb_clk at 1.4 ns (doc/flow.md).
   * - R14
     - A 100 MHz ripple pole, a lock check shorter than two reads, 3.1% count resolution and an
       undefined hold during the bias wait.
     - moderate
     - Ripple pole 150 to 250 MHz, lock check 0.2 µs, last band count over 64 cycles, hold high
       from reset.
     - Loop filter values (pole given in the loop design note), the model bench's lock_time, and
       the Icarus reset test (no unknown output, hold at mid-window from reset).
   * - S1
     - With no PFD reset, closing the loop leaves UP set by the lone reference edge that restarts
       the divider. vctrl runs to the fast clamp, fb gains a whole reference cycle, and the count
       mismatch restarts the band search for ever.
     - serious
     - The PFD has a reset input (rst), held with hold until just after the reference edge that
       restarts the divider.
     - Circuit: pfd with rst. The loop bench holds rst until just after the reference edge that
       releases the divider. The sequencer releases pfd_rst after the first reference edge that
       follows the divider's restart, exercised by every lock case of the logic bench.
   * - S2
     - The logic could not hold vctrl at a window end, so the end-of-window count of R8 read at
       mid-window and a good fast part reported error 1 at N = 12.
     - serious
     - hold becomes a two-bit code (run, middle, slow end, fast end) in the pump, the logic and the
       model.
     - Circuit: charge_pump with hold1..hold0, levels printed by the pump bench. The logic drives
       the two-bit hold, and the logic bench's window-end cases use it.
   * - S3
     - The supply-jitter row could pass on static pushing while a 20 MHz ripple, only partly
       corrected by the replica amplifier, exceeds the limit.
     - serious
     - The ring bench applies a 10 mV, 20 MHz ripple with the replica active. The model takes the
       larger of that and the static pushing.
     - Ripple bench, row pushing_ripple (at most 0.15 %/%). *Planned*: the model bench's use of
       the larger of the two figures.
   * - L1
     - The injection did not realign the ring. The first loop's errors alternated, with κ of 0.3
       to 0.7 and an alternating root down to −0.89 at N = 12, and no run that CI affords could
       settle N = 12. The reference pair's input rose over 150 ps with 70 mV of ring ripple.
     - serious
     - The mux's reference pair is light (32 fins, 20 nm), which gives a 40 ps reference edge
       with about 5 mV of ripple. κ came mostly from the delay stages' memory of their last
       transition, which a kept ring share in the mux offsets. \|κ\| is still up to 0.240 at tt.
     - Kappa bench with the project row kappa_max_abs: bands 0 and 7, which bound \|κ\|, at both
       window ends at tt in CI, every band by `make kappa-sweep`, and ss and ff by `make kappa`.
       The loop bench prints g and κ fitted to its step response.
   * - L2
     - vctrl dipped 2.5 to 3 mV at both reference edges, about 1.5 ps of ring phase each.
     - serious
     - The reference buffer's loads and tails take filtered copies of vctrl and vbn, and the loop
       filter's C2 is 1.6 pF of its 2.6 pF.
     - Kappa bench, project row vctrl_dip (at most 0.5 mV) at idle and injected edges. The loop
       bench prints the largest dip over its settled cycles.
   * - L3
     - The run started from preset voltages with uic, and the starting ring moved vctrl by
       10 mV, so the first compared error was −70 ps instead of +10 ps.
     - serious
     - Warm start: warm runs with the PFD reset, a snapshot of every node, vctrl corrected from
       the warm run's own error, and a second warm run at the corrected vctrl.
     - The loop bench prints the intended and first compared errors (within 3 ps) and the start
       step on vctrl against its 0.1 mV budget, at every corner.
   * - L4
     - A loop run of 19 cycles took 2590 s of CPU at a 1 ps step, so ss and ff could not run whole.
     - serious
     - Loop runs at a 2 ps maximum step with KLU. The whole transistor loop runs at every ratio at
       tt and at N = 16 at every corner, and N = 12 and 14 at ss and ff take the two-run substitute.
     - The loop bench prints the rusage of every run. lock_typical is judged on the whole loop,
       and lock_corners on the whole loop or the substitute, which each ratio's figures name.
   * - L5
     - The lock criterion sampled vctrl on the reference edge, in the dip, and read 2.48 mV a cycle.
     - moderate
     - vctrl is sampled 0.5 ns before each reference edge.
     - Unit test: a dip train on a steady vctrl reads steady and locked, and sampled on the edge
       it would not.
   * - L6
     - g read as 1 − e[n+1]/e[n] after a step is wrong for an MDLL, and a one-pole model cannot
       match a loop with two modes.
     - serious
     - g and κ are fitted together with the recurrence of the Loop dynamics section.
       model_error_pct compares six cycles after the step.
     - Unit tests of the fit on series of known g, κ and a. The loop model carries g and κ, and
       the loop bench prints model_error_pct against the N = 16 step (missed, listed in
       signoff/pending).
   * - L7
     - The static error at the mux was about −10 ps with a code from a one-edge path measurement,
       and the spur was read from unsettled cycles.
     - moderate
     - The spur is read from settled cycles. The code is to come from the detector's own search.
     - Loop bench, spur row from the last eight of 22 settled cycles. The injection bench runs the
       detector-driven search. *Planned*: its code preset in the loop bench.
   * - L8
     - The detector's mismatch was 3.5 ps (3σ) against its 1 ps budget.
     - serious
     - The converters' first amplifiers are scaled up.
     - The injection bench over seeds at every corner. Scaled converters were tried on a copy and
       not taken, because the mux pairs' offset sets the static error first (signoff/pending).
   * - D1
     - A model error divided by the step cannot catch a wrong model.
     - serious
     - The step cycle is left out and the difference is divided by the transistors' largest
       error after it.
     - Unit test: a model with g = 0.28 against transistors with g = 0.14 reads 41%.
   * - D2
     - A κ row with only an upper bound passes a weak injection (κ = −0.9), which locks in 67 to
       74 cycles.
     - serious
     - \|κ\| at most 0.15, over offsets within ±20 ps.
     - The kappa_max_abs row bounds the magnitude. Unit tests: a slope of −0.5 reads −0.5, and a
       recurrence at κ = −0.9 is not locked after 25 cycles.
   * - D3
     - Read as a phase, u turns a reference step into a frequency step, and the fit returns
       g + κ near 1.4.
     - serious
     - u is the change of the reference period, the step in its own cycle only.
     - Unit test: a step written as a phase gives g of about 1.56 where 0.36 is true, and the
       period form fits right.
   * - D4
     - A 1 mV warm-start budget is 14 to 28 ps of error a cycle, and a run from there needs more
       cycles than CI affords.
     - serious
     - Start step at most 0.1 mV, 22 compared cycles with KLU, and the step taken from the
       settled state of the same run.
     - The loop bench prints the start step, the first error and the rusage of every run at
       every corner.
   * - D5
     - A fit that assumes a = 1 reads κ − g(1 − a) as κ.
     - serious
     - The fit takes a from R, C1 and C2 of the loop filter at the corner.
     - Unit test: a series made with a = 0.74 fits back to κ = 0.15. The kappa bench's κ and the
       loop's fitted κ stand side by side in the README's table.
   * - M1
     - The injected edge lands early at the output while the detector's inputs are balanced. In
       the settled N = 16 runs the cycle that ends on it is 4.8 ps shorter than the ring's own at
       tt and 9.8 ps shorter at ff, while the reference pair crosses 5.8 ps and 0.03 ps after the
       ring pair at the mux's inputs. The mux's reference half (32 fins, 20 nm) carries its edge
       about 10 ps sooner than its ring half (96 fins, 120 nm), behind the detector's sampling
       point, which gives the injection bench's 6.8 to 10.7 ps and the spur's sawtooth.
     - serious
     - The mux's two halves carry an edge from equal input crossings to the output within 1 ps of
       each other at every corner, built and driven alike. Replicas of the halves ahead of the
       detector are the fallback (Q1).
     - *Planned*, with the repair of the mux skew: the injection bench prints the mux skew and
       static_error at every corner, and the loop bench prints the output-referred offset of the
       injected edge at every N and corner.
   * - M2
     - The loop bench's static error at the mux is the skew of the mux's inputs. It read 0.35 ps
       at ff, N = 16, where the output shows 9.8 ps, and Design failures (spur, attempt 2)
       concluded from it that another periodic error sets the spur at ff. The injected edge's sawtooth alone gives
       −27.5 dBc of the −27.9 dBc there.
     - serious
     - The offset is read at the output, as the cycle that ends on the injected edge against the
       median of the others. The input skew keeps its own name.
     - *Covered* for the reading: the loop bench prints the offset at clk_out
       (n16_offset_out_ps and each whole ratio's), with unit tests on edge trains with one cycle
       shortened or lengthened by a known amount, and Design failures (spur, attempt 2) carries
       the correction. Presetting the detector's own code waits for M1 (see M3).
   * - M3
     - The loop runs preset a trim code from a one-edge path measurement, which at tt leaves the
       detector's inputs 5.9 to 9.2 ps late and hides half of M1's offset. With the code of the
       detector's own search (L7) and no repair of M1, the spur at tt and ss moves to about
       −28 dBc.
     - serious
     - M1 is repaired before the detector's code is preset in the loop bench.
     - *Planned*, with the repair of the mux skew: the spur at every corner with the detector's
       code preset.
   * - M4
     - At tt the largest sideband, −33.7 dBc, lies at 2 · fref, not at fref (−36.6 dBc). Two
       more cycles a reference period are short: the first after the injected edge (2.4 ps at tt,
       3.6 ps at ff) and the one at the reference's falling edge (2.8 ps at tt, 2.5 ps at ff).
       vctrl moves by only 9 µV at that edge, so the path is the reference pair's gate-drain
       capacitance, which kicks the ring's first stage while sel is off.
     - serious
     - The spur is budgeted by part: the injected edge's sawtooth at most −41 dBc, and every other
       cycle-length pattern at most −48 dBc (Q6). The reference's edges outside the window are
       kept off the ring, and the first cycle's shortening is found.
     - *Covered* for the reading: the loop bench prints every sideband up to k = 8
       (spur_kK_dbc), the cycle-length pattern by position against its median
       (nN_cycle_pXX_ps), and the spur split into the sawtooth and the other short cycles
       (spur_sawtooth_dbc, spur_others_dbc). *Planned*, with the repair of the other short
       cycles: the mid-period cycle and the cycle after the injected edge brought inside their
       shares.
   * - M5
     - The pump's clamp taps sit 2.7 to 26 mV outside the window's ends, and a clamp amplifier
       with 2-fin inputs conducts at a window end for 2 of 12 seed and case pairs at every
       corner, so the trim has no balance there (trim_unbalanced).
     - serious
     - The clamp's error at 4σ stays outside the window.
     - *Planned*, with the repair of the pump clamps: unbalanced at 0 in the injection bench at
       every corner, 3 seeds in CI and 20 outside.
   * - M6
     - The pump's weak-inversion reference gives 8.6 to 124.6 µA over the crossings, so g runs
       from 0.035 (ss, 0 °C, lock in 3.67 µs) to 0.87 (ff, 105 °C, 0.665 V), outside 0.14 to 0.5.
     - serious
     - The down current's reference keeps g within its budget at the crossings as well as at the
       corners.
     - *Planned*, with the down-current reference: the pump bench and g at the corners and
       crossings, and the model's lock_time at the crossings.
   * - M7
     - The model gives the first error after the +20 ps step as −2.4 ps where the transistors give
       −6.3 ps (tt), so model_error_pct is 61.8%. The model takes κ at zero offset (−0.048) and g
       from the window's secant with the down current (0.18), while the step's first error needs
       κ of about +0.1 at +20 ps, where the kappa bench's bend puts the slope.
     - serious
     - The model carries κ as a function of the offset from the kappa bench's bent fit, the ring's
       gain at the loop's own vctrl and the up current at the code, all from block runs at the
       corner and none fitted to the loop.
     - *Planned*, with the model's κ bend and gains: model_agreement at tt, ss and ff.
   * - M8
     - The last full sign-off runs took 6612 to 7066 s against CI's 7200 s, with no room for the
       flow, the bring-up bench and two more faults, and a machine with fewer cores would refuse
       every landing. A loop chain cost 28 to 49 CPU-minutes, of which the warm start took about
       930 s, and the kappa sweep about 90 CPU-minutes at tt.
     - serious
     - The run is cut. The kappa bench runs the bounding bands 0 and 7 at both window ends at tt
       in CI, ss and ff by `make kappa`, and `make kappa-sweep` sweeps every band. The loop bench runs N = 12 and 14
       at ss and ff as the specification's two-run substitute: a settling run with the ring,
       divider and mux behavioural, fitted to the loop bench's own ring runs at that corner,
       around the PFD, pump and filter on transistors, and ten reference cycles of the whole core
       on transistors started near lock, which show the count and the sign of the correction. The
       whole transistor loop stays at every ratio at tt and at N = 16 at every corner, and
       `make loop-whole` runs every ratio whole. The N = 16 step is taken in the settling run
       after its compared cycles, and the warm start takes one trial run where it took up to four.
       The detector fault is aimed at the detector bench's row detector_resolves. The longer
       independent benches run below the loop's priority.
     - doc/run_time.md, from the full sign-off run it names, with every bench, chain and fault
       rerun timed. The run is not within the hour after three attempts (93 minutes at best), and
       ci_time stays in signoff/pending with the reason.
   * - M9
     - The doubled wire load has not been run on the loop, kappa, model and injection benches,
       and the kappa sweep at ss stopped after 9 of 16 cases.
     - moderate
     - The wire-load target reruns every bench. The kappa rows are judged at every corner on the
       bounding bands of M8, which CI affords at tt only for now.
     - *Planned*, with the wire-load reruns: every row in the doubled wire-load table (Doubled wire
       load), and the kappa rows at tt, ss and ff.
   * - M10
     - The benches import helpers from one another in a circle (blocks, kappa, loop, model and
       noise), so a change to one bench's deck helper moves the others.
     - moderate
     - One module of bench helpers (benches/deck.py: corner, drivers, sources, simulation,
       snapshots) that every bench imports, and no bench imports another. Runs that two benches
       share are modules of their own: the kappa bench's runs (benches/kappa_runs.py), the loop
       model's build and runs (benches/loop_model.py) and the figures of a parameter set
       (benches/parameter_figures.py).
     - *Covered*: the unit tests (make test) import each helper from its own module, and every
       bench ran through the modules in the full sign-off run of commit 5d77939 with every row's
       figure unchanged.
   * - M11
     - The ring's white timing noise of 1.09 ps a cycle sets 2.3 of the 2.4 ps of random jitter,
       about 11 dB above a ring of FOM −157 dBc/Hz at this power, and the impulse-sensitivity sum
       behind it has not been checked against a direct run.
     - moderate
     - A seeded noisy transient of the free ring, with current sources sized from .noise at each
       output node, checks the estimate's per-cycle jitter.
     - *Covered* at tt: make ring-noise (seed 16, 500 cycles, schematic) gives 1.16 ± 0.045 ps a
       cycle against the budget's 1.09 ps, 6% apart (Noise budget, Direct check of the ring's
       white noise). Not run at ss or ff.
   * - M12
     - The model's supply jitter does not follow the transistors. Two locked runs of the
       transistor loop at N = 16 from the same snapshot, with a flat supply and with 10 mV peak at
       20 MHz, differ by 2.8 ps peak-to-peak at tt and 1.8 ps at ff, where the model gives 0.65 ps
       and 3.0 ps. At tt the model's pushing (−0.0045 %/%) is near zero, yet the ring's period
       moves by up to 0.9 ps a cycle under the ripple, so another block carries the supply in.
     - moderate
     - The model takes the supply through every block that the ripple moves, each from its block
       run, and is checked against a transistor ripple run.
     - *Planned*, with the model's repair: a transistor ripple run from the locked snapshot at tt
       and ff beside the model's supply_jitter, within 30%.
   * - M13
     - At ff the slow hold sits 18 mV inside the window, band 0 reaches 3.17 GHz, and N = 12
       fails.
     - serious
     - Ladder taps as shares of vdd enclosing the window at every supply.
     - *Covered*: logic bench lock_ff_n12, ring bench at the held ends.
   * - Q1
     - With replicas of the mux halves ahead of the detector and the halves still 10 ps apart, the
       trim settles with the reference 10 ps after the ring's own edge at the mux inputs, where
       the select window is centred. The +20 ps step then lands at +30 ps, outside the ±27.5 ps
       that the window leaves at 4 GHz, and the bend puts κ at +0.09 to +0.17 already at +10 ps.
     - serious
     - Halves built and driven alike come first. Replicas are the fallback, with the select window
       and the κ sweep centred on the settled offset.
     - *Planned*, with the repair of the mux skew: the injection bench prints the mux skew and the
       settled offset, and the kappa bench is run around it.
   * - Q2
     - Mismatch of the mux halves alone breaks the static error budget. A 32-fin and a 96-fin
       pair (σ 3.75 and 2.17 mV) on a 7.6 mV/ps edge give 1.7 ps 3σ against a 1 ps share, and
       full-scale replicas bring the RSS to 2.5 ps.
     - serious
     - The static error's RSS counts each pair's mismatch on its own input slope, and any
       replica's.
     - *Planned*, with the repair of the mux skew: the injection bench over 20 seeds at every
       corner.
   * - Q3
     - No reference holds g within 0.14 to 0.5 at every trim code. The trim spreads g 2.07 times
       and the passives 1.5 times, and a resistor-defined current doubles the passives' share
       (g of 0.14 at +20% and code 0 becomes 0.65 at −20% and code 127).
     - serious
     - The budget holds over the codes that the offsets use (up current 0.85 to 1.25 of the down
       current), and the reference adds no spread of its own, for example a current set by a
       capacitor switched at fref.
     - *Planned*, with the down-current reference: the ring and pump benches give g at the
       corners and crossings over those codes.
   * - Q4
     - The two-run substitute at every ratio of ss and ff leaves no locked transistor run there.
       Ten cycles started near lock, with a step and six compared cycles, leave three cycles to
       settle (1.2 ps left at a root of 0.8), so even an exact model reads up to 44%, and no
       settled cycles remain for the spur or the offset at ff.
     - serious
     - N = 16 runs as the whole transistor loop at every corner. The substitute serves N = 12 and
       14 at ss and ff only.
     - The loop bench's N = 16 run as the whole transistor loop at every corner, with the spur,
       the model's step and lock read from it, and N = 12 and 14 whole at tt. The offset is read
       from its settled cycles (n16_offset_out_ps, see Q5).
   * - Q5
     - A run that passes the lock criterion can still carry about 1.3 ps of its settling
       transient, so an output-referred offset read from it is 1.3 ps off, enough to move a 1 ps
       offset past its −41 dBc share.
     - serious
     - Offset and spur are read from cycles whose error changes by under 0.05 ps a cycle, or from
       the end value of a fit c + A · r\ :sup:`k`.
     - *Covered*: the offset at the output is the mean of the last ten cycles where it moves by
       under 0.05 ps a cycle, and otherwise the end value of the fit, which gives no value when
       the fit is undecided. Unit tests on a decaying series with a known end value, a steady
       series and undecided fits. The spur is still read from the last eight cycles before the
       step, without that test.
   * - Q6
     - The spur's shares add with their phases. A 2 ps sawtooth and a 1.41 ps (−45 dBc) short
       cycle 22.5° later give −37.5 dBc, and a mid-period cycle lengthened by 1.41 ps gives
       −34.5 dBc.
     - moderate
     - Every cycle-length pattern other than the injected edge's is held at most −48 dBc.
     - *Planned*, with the repair of the other short cycles. The loop bench prints every sideband
       and the cycle-length pattern that the limit will judge.
