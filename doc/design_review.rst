Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and reported only faults that they could show.
A second reading of the plan added three cases (S1 to S3). The first transistor loop was then
reviewed on its netlists and runs (L1 to L8), and the revised plan once more (D1 to D5). The table gives each failing case, its
severity, the fix, and the test or run that covers it. A row marked *planned* names the part that
it waits for, which is listed in signoff/pending until it exists.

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
       of 22 compared cycles takes about 1550 s of CPU at tt, so the whole transistor loop runs at
       every corner and the two-run substitute is not needed (L4).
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
     - *Planned*: flow bench slack rows.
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
     - Kappa bench (every band at both window ends, every corner) with the project row
       kappa_max_abs, missed and listed in signoff/pending. The loop bench prints g and κ fitted
       to its step response.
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
     - Loop runs at a 2 ps maximum step with KLU. The whole transistor loop runs at every corner.
     - The loop bench prints the rusage of every run. lock_corners is judged on the whole loop.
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
     - Start step at most 0.1 mV, 22 compared cycles with KLU, and the step run from a snapshot
       of the locked run.
     - The loop bench prints the start step, the first error and the rusage of every run at
       every corner.
   * - D5
     - A fit that assumes a = 1 reads κ − g(1 − a) as κ.
     - serious
     - The fit takes a from R, C1 and C2 of the loop filter at the corner.
     - Unit test: a series made with a = 0.74 fits back to κ = 0.15. The kappa bench's κ and the
       loop's fitted κ stand side by side in the README's table.
