# Design failures

Each entry gives what was seen, its cause and the fix. Entries marked open are still listed in
signoff/pending or below under attempts.

## Ring and bias

- **First ring ran at 37 GHz.** Minimum-length devices have almost no capacitance. The loads were
  made 175 nm long and the input pair 120 nm, which set the frequency without capacitors.
- **Ring did not oscillate.** The pair's gain was under 1.4 with 8 pair fins against 12-fin loads.
  The pair was enlarged to 96 fins.
- **Mux low level 45 mV above vctrl.** The mux's steering device dropped voltage that the other
  stages lacked. Every stage and the replica now carries an always-on copy of the steering device.
- **Gain collapsed at the ss fast end** (Kvco,rel 1.6 /V, vbn 0.48 V). The lvt tail ran out of
  headroom. The tail became a wide slvt device and the pair grew.
- **Pushing of −0.59 %/% and a 20 mV replica offset at ss.** The lvt mirror diode of the replica
  amplifier sat 95 mV above vbn and starved one input. A 4-fin slvt mirror replaced it.
- **Control window moved.** On the window of vdd−0.42 V to vdd−0.34 V, Kvco,rel varied 1.6 times
  at ff, at the limit. The window now runs from vdd−0.44 V to vdd−0.36 V, where it varies at most
  1.54 times, and the pump's hold and clamp taps moved with it.
- **"Timestep too small" at the replica output** with maximum steps of 2.5 to 5 ps at ff. It is
  deterministic and survives gear integration, itl4, abstol and KLU, and also with the amplifier and
  start-up removed. No cause was found. The ring bench uses a 2 ps maximum step, and the loop bench
  1 ps.

## Reference path

- **PFD offset of 102 ps against the mux.** ref_buffer gave the PFD a CMOS copy of the reference
  14 ps after ref_in, while fb reaches the PFD about 50 ps after the ring's own crossing, through
  the converter and the divider's output gates. The PFD error that puts the injected edge on the
  ring's edge was −102 ps, four times the trim's reach. ref_pfd now comes from the ring-level
  reference through a converter and a copy of the divider's fb gates, and the same loop run gave
  −4.2 ps (tt, band 6, N = 16), inside the design-offset budget of ±6 ps.
- **ref_pfd never rose.** The enable side of the copied fb NOR had its gate at vdd, so the NOR's
  output was held low. The gate now sits at vss, as the divider's gb is while fb is enabled.

## Injection

- **The injected edge carried 0.3 to 0.7 of the PFD error into the next cycle** (the first loop
  at tt, N = 12, 14, 16). A development deck that drove the mux's reference pair from an ideal,
  fast and ripple-free source still gave κ of about 0.31 at band 0's slow end, against 0.35 for
  the circuit, so the reference drive was not the cause. The waveforms show the mux output
  settling further while a late reference holds it, and the stages after it, which have not
  settled within half a ring period, carry that into their next transitions. Without a
  correction κ runs from −0.03 (band 7, fast end) to 0.36 (band 0, slow end) at tt. A 4-fin
  device that keeps part of the tail on the ring pair through the window pulls κ down by about
  0.04 a fin. Open: its pull grows with the band and at ff, so no single size holds every band
  (see the kappa attempts below).
- **Reference pair edge of 150 ps with 70 mV of ring ripple.** The mux's reference pair copied
  the ring pair (96 fins, 120 nm), whose gate loaded the reference buffer and whose gate-drain
  capacitance coupled the ring back onto ref_p and ref_n. A 32-fin, 20 nm pair, which the
  reference swing steers fully, gives a 40 ps edge with about 5 mV of ripple. The buffer's own
  pair became the same size, because its CMOS input steers it fully.
- **vctrl dips of 2.2 to 2.6 mV at the idle reference edges.** The reference buffer's tail node
  jumped from 0.21 to 0.34 V at each edge, which moved vbn by 2 mV and, through the ring's common
  mode, vctrl by 1.1 mV, and its load gates coupled more. The buffer's load gates now take
  vctrl through 10 kΩ and 0.4 pF, and its tails take vbn through 10 kΩ and 0.2 pF. The idle
  edges show no dip above the ring-rate ripple (kappa bench, tt).
- **Injected-edge dips of 0.7 to 1.0 mV.** A reference edge injected early sags the mux output's
  common mode by about 50 mV, and the ring's loads carry that into vctrl, which C2 = 0.4 pF held
  poorly. The filter now splits its 2.6 pF as C1 = 1.0 pF and C2 = 1.6 pF, with R = 500 Ω for
  the same 199 MHz ripple pole, and the dip is 0.44 mV (kappa bench, tt).

## Converters, divider and select

- **Converter too slow in the first draft** (42 to 50 ps). A weak 1-then-3-fin lvt inverter chain
  drove 4 fF. slvt inverters tapered 2 to 4 fins gave 24 to 29 ps at tt.
- **Operating point fails** ("timestep too small", NaN) when the divider and the PFD share a deck.
  The TSPC dynamic nodes, the bistable PFD and the latches leave the point undefined. rshunt and
  gmin did not help. The divider bench and the loop bench start with `uic` from preset voltages.
  Open: static flip-flops or keepers in the divider would remove the need.
- **sel drivers too weak.** They were sized for a small load, but the mux steering gates take 48
  fins each. One 10-fin driver stage replaced two small ones, and the window centre at ss, 4 GHz
  moved from +17.7 ps to +9.7 ps.
- **Divider bench too slow.** A 0.5 GHz sweep from 3 to 9 GHz at two ratios took 28 CPU minutes at
  ss. The bench now steps 4, 5.5, 7 and 8.5 GHz.

## PFD and pump

- **Fast-end clamp stopped at vdd−0.472 V.** The PMOS-input amplifier could not lift the NMOS
  follower's gate above vctrl plus one gate-source voltage. An NMOS-input amplifier whose output
  reaches vdd, and an 8-fin slvt follower, fixed it.
- **Slow-end clamp stopped at vdd−0.29 V.** The 2-fin sink was too weak with 0.55 V or less on its
  gate. It has 6 fins now.
- **Hold settling too slow** (a 55 ns time constant). 2-fin rvt switches and a 40 µA ladder were too
  resistive. 8-fin lvt switches and a 60 µA ladder settle an 80 mV step to 1 mV in 68 ns at tt and
  107 ns at ss.
- **up/up_b skew of 4.6 ps** once the pump's switches loaded the PFD. A stronger first output
  inverter and 3-fin last stages gave about 1 ps.
- **Pump current of 30 to 54 µA over corners** from a resistor-only bias. A weak-inversion beta
  multiplier gives 38.7 to 47.2 µA.
- **Top trim ratio only 1.431.** The steering switch compressed the current at the top code. 12-fin
  switches, a base of 118 fins and an 84-fin replica give 1.446.
- **Dummy node rises to 0.44 V** when one source stays steered into it for a long time (up held on),
  because the dummy buffer's tail is only about 50 µA. It recovers within about 1 ns, and lock pulses
  are absorbed by a 200 fF capacitor. Open.
- **Loop gain under the plan's bound at ss** (fitted g 0.13 at N = 12). The beta multiplier's
  current, n·UT·ln8/R, lost to the resistors' +20% at ss about what it gained from temperature, so
  the down current stayed near 39 µA while the filter grew 20% and the ring's gain fell. A
  weak-inversion generator with its gate at 0.26 vdd now sets the reference: 31.5, 78.5 and
  27.9 µA at tt, ss and ff (pump bench).
- **Reference mirror out of headroom at ss.** At the larger ss current the 2-fin reference diode
  put vbp at 0.1 V, and the down source gave 3 times the reference instead of 4. Every device on
  vbp was doubled.
- **Slow-end clamp let vctrl reach vdd−0.274 V at ss** once the down current doubled. The sink
  has 12 fins now, and the clamp stops at vdd−0.305 V.
- **Up/down ratio drifted 3.8% over the window at ss** (code 64, fast window end). The clamp taps
  divide vdd, so at ss the fast clamp's tap sits 3 mV from that window end, and the follower's
  leakage was a large share of a small down current. With 78.5 µA the drift is 1.08%. A 16-fin
  follower made it worse, so it stays at 8 fins, and the fast clamp at ss stops at vdd−0.467 V.
- **No lock at N = 12 at ff.** The hold ladder divides vdd, and its slow tap, at vdd−0.36 V at
  0.7 V, held vctrl at vdd−0.378 V at 0.735 V. Band 0 ran at 3.17 GHz there in the whole core, so
  the window-end count missed 3.0 GHz and the band search stopped on error 1 in state 10. The ring
  bench drove vctrl from a bench source at vdd−0.36 V and the model held the same level, so
  neither saw it. Once the model took its hold levels from the pump's operating points, the logic
  bench's lock_ff_n12 case failed and the model bench at ff found no lock at N = 12. The slow tap
  now sits at vdd−0.36 V at 0.735 V (0.4898 vdd), the fast tap stays at vdd−0.44 V at 0.7 V, and
  each clamp tap stays 26 mV (at 0.7 V) outside its hold tap. Every bench reads the window's ends
  at these shares of vdd, and band 0 at ff runs at 2.926 GHz at the held slow end (ring bench).

- **Pump current from 8.6 to 124.6 µA over the crossings (open).** The weak-inversion reference
  that lifted g at ss follows the threshold and the temperature exponentially, so the down current
  is 8.64 µA at ss and 0 °C and 124.6 µA at ff, 105 °C and 0.665 V (pump bench at the crossings).
  At slow and cold g falls to 0.045 (noise budget's figure from the block runs), and the model locks
  in 3.67 µs against 3 µs (model bench at the crossing). At fast, hot and low supply the ring's gain
  of 2.6 to 3.6 /V with the down current gives g of 0.62 to 0.87, over the plan's 0.5 (worked
  from the ring and pump benches at the crossing, with C1 + C2 at 0.8 of nominal). The reference must keep g within 0.14 to
  0.5 over the crossings as well as the corners, for example a resistor-defined current with a
  smaller temperature-following part. The change reaches every loop run, so it waits for a run
  of the whole loop at every corner. Listed in signoff/pending.

## Detector and output buffer

- **early stuck high.** The transmission-gate instances had drain, gate and source in the wrong
  order. The terminal order was fixed.
- **Offset of −1 ps at ss.** With an lvt arbiter, a near tie resolved after the flip-flop had closed
  and read as late. An slvt arbiter and filter, 4-fin cross-coupled pull-ups and 2-fin transmission
  gates gave −0.06 ps.
- **Arbiter mismatch 3σ of 0.55 ps.** Each side had its own enable device in a three-high stack. One
  shared enable device and 6-fin request devices gave 0.22 ps.
- **Detector mismatch 3σ of 3.5 ps (open).** Almost all of it is the converters' first amplifier:
  its input offset over the ring-level edge slope (about 28 mV/ps) gives 0.81 ps σ a converter.
  Converters scaled 12 times in their first stage reach 0.69 ps 3σ over 8 seeds but draw 0.39 mW
  each. This is listed with the injection bench in signoff/pending.

## Loop bench

- **Loop drove vctrl the wrong way from a cold start.** Started with `uic`, the pump's servo takes
  about 0.3 µs to come up, so its currents were wrong for the whole 100 ns run and vctrl rose by
  1.5 mV a cycle while the PFD called for the opposite. The bench now finds the pump's operating
  point alone at the preset vctrl and starts the pump's nodes from it.
- **Loop bench timed out.** Nine runs of 100 ns shared 8 cores in a full sign-off run, and none had
  finished after the bench's 60 minutes (31 CPU minutes each). The runs were cut to 19 reference
  cycles and the limit raised to 85 minutes.

- **Restarting from a snapshot with uic kicked vctrl by 37 mV.** The device models' internal
  nodes cannot be set by .ic, and under uic they start near zero. Runs from a snapshot now drop
  uic, so the operating point holds every node at its snapshot voltage and solves the internal
  nodes. Ring periods then carry on across the restart, and vctrl moves by under 0.02 mV.
- **The cold start's kick on vctrl changed sign with the new circuits** (27 to 30 mV low after
  4.75 ns, against 10 mV high before) and is not linear in the start voltage, so no preset
  correction can take it out. The bench now warms the core up with the PFD held reset and
  corrects vctrl from the warm run's own errors.
- **The preset vctrl ran the core's ring fast.** Band and vctrl come from ring-only runs, and the
  warm runs sat 156 to 182 ps a cycle out, about 16 mV of vctrl. Trial runs from the warm
  snapshot now find the correction by a secant on the measured error.
- **A correction moved on vctrl alone left a start step of 1.3 mV**, while vbn and the ring's
  levels caught up. A second warm run at the corrected vctrl, with the PFD still reset, now ends
  in the snapshot that the main run starts from.
- **A correction that acted on part of the first cycle misled the start.** The first compared
  error was on target, but the next ones were −40 to −48 ps, because the full correction
  overshot once the whole cycle ran at the new vctrl. The main run now releases the PFD 1 ns
  after its first reference edge.
- **Point samples of vctrl cannot resolve 0.1 mV**, because vctrl carries about ±0.5 mV of
  ring-rate ripple. The start step and the warm runs' drift are averaged over one ring period.
- **wrdata repeats the stop time**, which the waveform reader rejects. The benches drop rows
  whose time does not increase.
- **No fb edge in the preset run at N = 12 (tt) and at every ratio at ss.** From rest the ring
  waits about 2 ns for the replica's vbn before it starts, about 1 ns later than with the
  earlier circuits, so the twelfth ring cycle came after the 5.85 ns run ended. The first
  preset run now lasts one reference period longer.
- **The reference path was dead for the first nanoseconds of a run from rest**, because its
  filtered vctrl and vbn start at zero. Runs from rest now preset the filtered vctrl, and the
  kappa bench presets both.

## Kappa bench

- **κ of 0.371 in band 0 at the slow end at tt** once that end moved to vdd−0.343 V. The probe's
  period (416.56 ps) was 1.4% longer than the measured run's (410.92 ps), so every edge after the
  first landed 45 to 71 ps late and the fit read the late side's bend. Edges that land more than
  15 ps from their plan are now placed once more with the measured run's own period, which gave
  offsets of +3.0 to −19.9 ps and κ = 0.095 (make kappa CORNER=tt).
- **Model bench's ring run stopped before its sixth edge at ss and 0 °C** at the new slow end
  (band 0 near 2.0 GHz). The slow end's fixed stop is 3.2 ns in place of 2.8 ns.
- **vctrl drift on the hold biased κ by 0.1.** vctrl settles by about 1 mV on the hold over a
  run, which moves the ring period by 0.5% and the next fb edge by up to 15 ps. Each next fb
  edge is now taken against N of the ring periods measured after the injection.
- **Parallel bands shared the pump's operating-point decks**, and band 0 failed. The decks carry
  the band in their names.
- **Probe too short at ss** (six ring cycles by 2.8 ns). The probe runs to 3.4 ns.
- **The bench stopped at ff, band 4, fast end.** In the full sign-off run of commit f68d5cd the
  probe's pulse fell at 2.2 ns, inside the first select window, and the probe ran with injection
  on. The mux took the edge and shortened one ring period to 130 ps against 178 ps, and the
  probe's mean period took that cycle in, so its first-fb prediction was 24 ps early. The pulse is
  now at 0.45 ns and the probe runs with injection off. Every check at ff passes.
- **A reference edge lost at ff, band 7**, where the first fb edge came before the probe pulse
  ended. Injection now starts at the first fb edge after the pulse.
- **Fast ends of bands 3 to 7 read κ near zero.** An empty select window stopped the ring. When
  the first window came too early, the bench started one window later but left injection on, so
  the mux held the ring's first stage at the reference's low level for 2.9 ns (tt, band 3, fast
  end). The next reference edge was paired with an fb edge a reference cycle earlier (+2645 ps),
  and a line through that point had a slope of 0.001 to 0.003. Every window of the measured run
  now gets a reference edge, and a pair is refused unless N clk edges lie between its fb edges
  and its offset is under half a ring period.
- **The first bench's κ was the slope of a bent response.** The next fb edge follows
  a + κx + cx² with c of 0.007 to 0.011 per ps. The three offsets lay mostly early, so their line
  read κ − 0.2 to −0.3. Five offsets balanced about zero and a fit with a bend term replaced them.
- **The probe's period placed later offsets up to 50 ps off.** The ring's period still lengthens
  over its first ten cycles (367.7 to 376.0 ps at tt, band 0, slow end), because the hold's level
  rises by 0.7 to 1.1 mV under the ring's load. The probe runs to 3.0 ns and extrapolates its last
  cycles, and to 4.0 ns where it holds fewer than 8 cycles. Open: with only eight cycles the
  extrapolation still overshoots (ss, band 2, slow end: offsets +10 to +50 ps).
- **Bench cost (open).** Five offsets need five reference intervals, 178,728 time points at tt
  against 136,923 before, about 90 CPU-minutes a corner.

## Noise budget

- **Kicks bunched on a few phases.** The 20 kicks fell on 7 phases of the cycle, because their
  spacing assumed a 250 ps period where the ring ran at 246.4 ps. A 1.5 ns run now measures the
  period first.
- **`.noise` took 208 s.** Every noise point repeats the operating point, with gmin stepping on the
  models' internal nodes, at 1.25 s each. The converters and the reference buffer were taken out
  of the noise deck, and stage 3 stands for stages 2 to 4. The run now takes 22 to 44 s.
- **Pump noise counted twice over.** Taken as white over the 54 ps on-time, it ignored the
  spectrum's roll-off. The measured spectrum is now weighted by the window up to 100 GHz, which
  took the pump and filter part at tt from 0.44 to 0.35 ps.
- **Reference noise followed only 0.28 of a slow shift.** The reference edge also ends the previous
  cycle at the PFD. The recurrence now starts one cycle earlier, and a unit test checks that the
  output follows a slow reference.
- **Ring over its share of the budget (open).** The ring gives 2.31 to 2.38 ps against its 1.2 ps
  share, because its white noise of about 1.1 ps a cycle adds up over the 16 cycles between
  injections. The total, 2.34 to 2.42 ps, stays within the 3 ps row (noise budget at tt, ss and ff,
  an estimate).

## Injection bench

- **Injection bench stopped at ss** in the full run of commit 26f6f19, "the run ends before the
  decision settles", once the slow end at ss moved to 0.326 V below vdd. The select window closed
  48 to 65 ps after the ring copy's quarter period in the runs that finished, against a run that
  ended 110 ps after it. Injected runs now go 150 ps past it, and every case finishes at tt, ss and
  ff (make injection at each corner).
- **Warm run stopped at a 4 ps step** ("timestep too small" at the reference driver's input) with
  trap or gear. The driver's 200 Ω into the wire load is a stiff pole, so warm runs stay at 2 ps.
- **No fb edge at N = 16.** The first window follows source cycle 15, not 16, as a long run from
  rest showed. The table was corrected, and every run checks its fb edge.
- **Run ended before the decision settled** at N = 16, slow end, and at ss. early moves for 30 ps
  after the window closes, and a late reference delays the close. early is read 45 ps after the
  close, and the stop follows the later edge.
- **Reruns to reach the pump's balance.** With injection on, fb moves about 2.5 ps as the load on
  s4 changes, so the PFD error does not follow the reference one for one. A line through each
  case's injected runs now places the reference.
- **Wrong balance for one seed at tt** (11.1 ps instead of 16.5 ps). The charge run's fb edge came
  too soon after the PFD's reset released. Edges are now placed 0.06 ns after the release.
- **div_en pulled low for 15 ps** at the start of runs from a snapshot, because its source restarted
  at zero. The source is held high.
- **Far step decided wrongly** (a search ended on code 31 instead of 44), because code 32's balance
  was guessed from code 64's. Every visited code now gets its own charge runs.
- **Code 0 flagged as unbalanced.** It balances at −41.5 ps, past the trim law's −22.7 ps.
  Unbalanced now means no balance within ±60 ps, outside the select window.
- **Static error of −5 to −8 ps after trim at every corner (open).** The detector races the two
  pairs at the mux's inputs, but the mux carries the reference pair's edge to its output 6 to 9 ps
  sooner than the ring pair's, so the trim cannot see that part. See static_error, attempt 1.
- **No pump balance for one seed in three at a window end (open).** The clamp taps divide vdd
  and sit 2.7 to 26 mV outside the window's ends, so with its amplifier's mismatch a clamp
  conducts there (operating points of the seed's pump: tt seed 3 sinks 2.0 µA at the slow end,
  ss seed 1 sources 28 µA at the fast end, ff seed 3 sinks 284 µA at the slow end).
- **Planted fault too weak at first.** 15 fF on the detector's ref_clk moved the codes to 2 to 8
  but to no rail. Swapping the reference converter's inputs drives every search to code 0.

## Calibration logic

- **Trim search moved the wrong way.** The search kept a bit when the detector read early, so the
  code ran to 127 and raised error 2 in the loop model. A larger up current makes the pump balance
  with fb ahead of the reference, so the ring edge leads at the mux. early = 1 now lowers the code.
- **Closures at ±T/2 missed 3 µs at g_min and g_max.** The settling wait of 52 cycles ended while
  the closure's transient still rang, so the trim's first bits were read on it. Settling now lasts
  at least 52 cycles and then until early has held one value for 16 cycles, up to 120.
- **fb counter unknown in Icarus.** fb_clk is stopped during reset, so the fb domain never saw a
  reset edge. Its reset now chains from the reference side's synchronised reset and is still
  asserted at once by rst_n.
- **nsel lost** when it was written together with enable. It is now taken when the sequencer
  leaves idle.

## Loop model and model bench

- **Band search ended on band 7 with error 1** at ff, N = 12, and ss, N = 16, for a closure of
  −0.9T. The model's divider took the whole ring periods of the placement as its starting count,
  and in a fast band that count passed N, so fb never came. The count now wraps modulo N.
- **Pushing read a tenth of its value** when the ripple run started at the crest from a steady
  operating point, because the replica's and the filters' lag was missed. The run now measures
  before the ripple starts and again at its first crest.
- **Sweep decks lost their band.** alterparam and reset rebuild the deck and dropped earlier
  alter commands, so the first pushing deck ran in band 0. The band sources take their levels in
  the netlist.
- **Swapped trim weights did not move lock_time.** With bits 4 and 6 (or 5 and 6) of the pump's
  trim swapped, the trim's search still found a change of the decision and locked in 2.18 to
  2.32 µs at tt, so that slip is no fault for a model row. The fault kept is trim bit 6 tied on,
  which the search cannot trim out.
- **Verilator traps in the model.** $sscanf returns −1 on a line with fewer fields than its
  format, so the parameter reader splits words itself. A fork with join_any and disable fork hung,
  so the ring tracks its phase and checks again after every wait. $realtime scaled by 1e-12 was
  rounded to whole picoseconds, so times are read through a function. A zero-length wait stopped
  the run with "did not converge", so waits are at least 2 fs. A comment that began with the
  tool's name was read as a pragma and was reworded.
- **Icarus refused unique case** in the logic ("sorry"), so the logic uses plain case statements.
- **Settling slower than the step's fitted g (open).** In the full sign-off run of commit 8d749b7
  the last cycles of tt, N = 12 move by 0.10, 0.09, 0.075, 0.065 ps a cycle, a root near 0.85,
  while the step at N = 16 fits g = 0.27. A fit to the settling errors gave g of 0.14 to 0.19 at ss
  (development run of the loop bench at ss with this pump). No alternation is seen at any corner.
  The slow tail meets the lock criterion at every corner, and its cause (the pump's servo or the
  charge shared into C2) is not yet found.
- **Path offset disagrees with the loop's preset.** The open-loop block run gives +0.95 ps at tt,
  the loop bench's one-edge path measurement −4.5 ps at N = 16. Open.

## Crossings and wire load

- **Divider, detector and pump decks refuse the passives crossings.** Their own text sets no
  resistor or capacitor, so signoff rejects res_scale and cap_scale for them. The divider and the
  detector hold no passives, and the pump's filter is scaled inside its cell, so the model bench,
  whose block runs carry the filter, stands for the pump at those crossings.
- **Kappa run of the model bench stopped at ff, 105 °C and 0.665 V (open).** The probe, which ends
  before the first fb edge in the faster bands, extrapolates that edge from the clk edges it saw,
  and here it predicted 3.388 ns where the edge came at 3.115 ns, one ring period early. The probe
  should run on until it sees the edge. The same check stopped the kappa sweep at ff once before.

## Sign-off run

- **Ring bench out of time at every corner.** In the full sign-off run of commit f68d5cd the ring
  deck, one ngspice process, shared the machine with nine loop runs and three kappa sweeps and
  had not finished its pushing runs after its 45 minutes, so signoff took no ring row from it.
  Its limit is now 100 minutes, and the kappa rows are judged at tt alone.
- **Kappa bench out of time at ss** (60 minutes) in the same run, for the same reason. The sweep
  at ss and ff now runs outside CI with make kappa.
- **The kappa bench's time was printed as CPU time.** It summed ngspice's analysis time, which is
  elapsed time and reads 424 minutes under load. The figure is now named analysis_elapsed_min.
- **Planted pump fault not caught** in the full sign-off run of commit 8d749b7. With trim bit 6
  tied on, every lock run of the model ended in error 2, and the model bench exited with an error
  and printed no lock_time_us, which signoff takes for a crash and so for no catch. A run that
  never locks now counts at its whole length, 20 µs, so the row fails as a measured miss, and the
  bench exits with an error only when the model itself cannot run.

- **Planted faults' reruns grew from 8.3 to 11.3 minutes** in the full sign-off run of commit
  cb0e26e, because the model bench, which the pump fault reruns at every corner, summed its noise
  budget only after its block runs. The noise runs now start as soon as the ring's frequencies are
  known, beside the other block runs. `make model` at tt and ss side by side then took 546 and
  555 s of wall time with the same figures.

- **A 3 ps step for the kappa bench, tried to cut its time, was not taken.** Against the 2 ps step of
  the sign-off run at tt, band 0's fast end and band 7's slow end moved their fb edges by 1.4 to
  2.2 ps with a spread of ±0.4 ps between the offsets, enough to move κ by about 0.02. A looser
  reltol (2e-3 and 5e-3) gave no speed on a whole-core run (50.2 and 50.3 s against 51.0 s), so
  neither went in.

## Attempts at missed limits

Each attempt names its run. All are whole-transistor loop runs on the schematic, in the loop bench
of the second full sign-off run (15 settling cycles and a 20 ps step after them).

### lock_typical and lock_corners, attempt 1

- **Figure.** locked_n = 0 at tt, ss and ff. At tt, N = 16, the PFD error went −70, −56, −24, −15,
  … −1.7, −0.5, +0.5, +1.3, +1.8 ps over the first 15 cycles: the loop settles with g of about 0.22,
  but its largest step in the last ten cycles was 5.3 ps against 0.5 ps. At ss the largest step was
  1.8 to 1.9 ps. At ff, N = 12 lost the reference (a mean error of 1.4 ns) and N = 14 and 16 were
  still 28 and 72 ps out.
- **Cause.** The run starts from preset voltages without an operating point. As the ring's outputs
  and vbn charge from zero, the load devices' gate capacitance kicks vctrl by about 8 mV (0.2979 V
  preset, 0.3060 V at the first reference edge at tt), a frequency error of about 3%, so the loop
  starts 70 ps out instead of the intended 10 ps, and 15 cycles are too few to settle from there.
- **Next.** Take the kick from the phase-preset run and start vctrl that much lower, start the ring
  nodes near their running levels, and settle for about 25 cycles. At about 2500 s of CPU for 19
  cycles a run, a corner then passes 30 minutes, so the plan's two-run substitute is the route for
  the corners.

### lock_typical and lock_corners, attempt 2

- **What was tried.** The injection fixes above, a warm start from a snapshot of the running core
  with vctrl corrected from the warm run's own error, 22 compared cycles at a 2 ps maximum step
  with KLU, and vctrl sampled 0.5 ns before each reference edge.
- **Figure.** In the full sign-off run of commit f68d5cd on a clean clone (schematic), all three
  ratios met the lock criterion at tt and at ff, so lock_typical is met. At tt the first compared
  errors were 10.7, 10.1 and 10.6 ps against the intended 10, the start step on vctrl −0.07 to
  −0.08 mV, and over the last ten cycles the largest step was 0.06 to 0.09 ps and the spread
  0.16 to 0.23 ps. At ss N = 14 and 16 locked, but N = 12 (band 1) was still moving from 10 to
  24 ps, with a spread of 1.10 ps against 1 ps, so locked_n is 2 there.
- **Cause at ss.** The loop gain fitted to the N = 12 step response is 0.13, under the plan's
  g_min of 0.14, because the slow end of the low bands has the least Kvco,rel and the filter's
  capacitors are 20% larger. Its error settles with a root near 0.89, and 22 cycles from a
  10 ps start are not enough to bring the spread under 1 ps.
- **Next.** Raise the pump current at the slow corner, or let Icp track Kvco,rel, so that g
  stays above 0.14.

### spur, attempt 1

- **Figure.** −26.7 dBc at tt, −27.3 dBc at ss and −21.4 dBc at ff, against at most −35 dBc.
- **Cause.** It was read over the last eight cycles before the step of N = 16 runs that had not
  settled, so the clock's period still moved from cycle to cycle. The static error at the mux in
  those cycles was −9.8 ps at tt.
- **Next.** Read it again from a settled run, with the trim code from the bench's own search.

### spur, attempt 2

- **Figure.** −33.7 dBc at tt, −35.4 dBc at ss and −27.2 dBc at ff (the same sign-off run, N = 16,
  last eight of 22 settled cycles).
- **Cause.** At tt and ss the static error at the mux in those cycles was 5.8 and 7.6 ps,
  because the trim code comes from a one-edge path measurement rather than from the detector.
  At ff the static error was only −0.8 ps and the spur is worse, so another periodic error
  (for example the pump's pulses rippling vctrl through the reference cycle) dominates there.
- **Next.** Preset the code that the detector's own search finds, and separate the static error's
  share of the spur from the ripple's at ff.
- **Correction.** The conclusion at ff was drawn from the skew of the mux's inputs, which leaves
  out the mux itself. Read at clk_out, the cycle that ends on the injected edge is 4.9 ps short at
  tt, 4.1 ps at ss and 10.1 ps at ff (settled values of the N = 16 runs of the full sign-off run of
  commit 6f4e336, schematic, read afterwards from their waveforms with the loop bench's offset
  measurement). The injected edge's own offset therefore sets the spur at ff, whose largest
  sideband is at fref (−27.9 dBc). At tt and ss the largest is at 2 · fref (−33.7 and −34.5 dBc),
  where the mid-period cycle (2.8 and 3.0 ps short) and the cycle after the injected edge (2.4 and
  2.2 ps short) add to it.

### kappa_max_abs, attempt 1

- **Figure.** |κ| up to 0.240 at tt (band 6, slow end), with κ from −0.240 to +0.017 over the
  bands and window ends (kappa bench in the full sign-off run of commit f68d5cd, schematic).
  Spot checks during design with the bench's own runs gave −0.07 (band 0, slow) and −0.17
  (band 6, slow) at ss, and −0.06 (band 0, slow) and −0.40 (band 7, fast) at ff. Each value is
  good to about ±0.1, because the three offsets scatter by about ±3 ps.
- **Cause.** The delay stages' memory of their last transition gives +0.36 at band 0 and near
  zero at band 7, while the ring-share device that offsets it pulls harder in the fast bands.
  The closed loop's fitted κ, 0.09 to 0.17 at tt, does not agree with the open-loop figure.
- **Next.** Take more offsets a run, so each κ is good to a few hundredths, then switch the ring
  share by band (wide in bands 0 and 1, off in bands 5 to 7), or let the delay stages settle
  within half a period.

### vctrl_dip, attempt 1

- **Figure.** 1.28 mV at tt at an injected edge with the pump holding vctrl (kappa bench, same
  run), against 0.5 mV. The idle edges showed no dip. A development run of the bench before its
  probe was lengthened gave 0.44 mV, and the closed loop's settled cycles in the same sign-off
  run dipped by at most 0.10 mV at tt, 0.11 mV at ss and 0.17 mV at ff.
- **Cause.** Not settled. The bench's baseline is the ripple's trough in the ring cycle that ends
  0.5 ns before the edge, and on the hold vctrl still settles by about 1 mV over a run, so part of
  the figure may be that drift rather than a dip.
- **Next.** Read the dip against a straight line through vctrl on both sides of the edge, as the
  loop bench does, and hold the held runs long enough for vctrl to settle first.

### lock_corners, attempt 3

- **What was tried.** A pump reference that rises at the hot slow corner (the weak-inversion
  generator above), with the loop bench's starting error, cycle count and lock criterion
  unchanged.
- **Figure.** locked_n = 3 at tt, ss and ff in the full sign-off run of commit 8d749b7 on a clean
  clone (schematic), so the row is met. At ss the spread over the last ten cycles was 0.18, 0.03
  and 0.09 ps, the first errors 10.04, 10.48 and 10.56 ps, and the step at N = 16 fitted g = 0.37
  and κ = 0.03. The spur at ss moved from −35.4 to −34.5 dBc.

### model_agreement, attempt 1

- **Figure.** 61.7% at tt, 37.8% at ss and 52.7% at ff against 20% (loop bench in the full
  sign-off run of commit 8d749b7, transistors on the schematic against the model with its
  parameters from the block runs at the same corner).
- **Cause.** The transistors' first error after the step is −6.3 ps at tt where the model gives
  −2.4 ps, and their later errors decay faster. The fit to the transistors gives g = 0.27 and
  κ = +0.09, while the block runs give the model κ = −0.048, its slope at zero offset. The
  injection's response is bent (see the kappa bench), and after a +20 ps step the errors lie on
  its late side, where the slope is larger. On an earlier saved step the recurrence with the
  fitted g and κ came within 8.3%, so the model's form is not the cause.
- **Next.** Carry the bend of the injection's response into the model, and measure the ring's
  gain at the loop's own vctrl rather than from the window's ends.

### kappa_max_abs, attempt 2

- **What was tried.** Five offsets balanced over ±20 ps in one run, each read against its own
  window's fb edge, and a fit with a bend term (no circuit change).
- **Figure.** The largest |κ| is 0.102 at tt (band 7, fast end, ±0.026) and 0.108 at ff, so the
  row is met at tt (`make kappa`, schematic). The steepest local slope within ±20 ps is 0.48.

### vctrl_dip, attempt 2

- **What was tried.** A straight-line baseline between vctrl averaged over one ring period on
  each side of the edge.
- **Figure.** 0.257 mV at tt, at an early injected edge of band 0's fast end, so the row is met,
  and 0.477 mV at ff. The first figure's baseline was the ripple's trough while vctrl still
  drifted on the hold.

### static_error, attempt 1

- **What was built.** The injection bench with the detector-driven trim search at the pump's
  balance, three seeds a case, N = 12 and 16, both window ends (no circuit change).
- **Figure.** Not given by the bench, because one seed in three has no pump balance. Over the
  balanced seeds |mean| + 3σ is 8.31 ps at tt, 10.70 ps at ss and 6.78 ps at ff against 2 ps, with
  means of −5 to −8 ps and σ of 0.13 to 0.82 ps (injection bench, schematic, seeds 1 to 3).
- **Cause.** The mux pairs' own delay difference, downstream of the detector's sampling point.
  Converters scaled 12 times (a copy, not taken) gave 9.75 ps at tt, so the detector's mismatch is
  not the limit.
- **Next.** Sample the ring pair's and the reference pair's edges where the mux has passed them,
  or match the mux's two pairs so their delays agree within a picosecond.

### trim_unbalanced, attempt 1

- **Figure.** 2 of 12 seed and case pairs at every corner (injection bench, three seeds).
- **Cause.** The pump's clamps sit within 27 mV of the window's ends and conduct there with their
  amplifiers' mismatch.
- **Next.** Move the clamp taps further outside the window, or widen the window's margin to them.


## Sign-off run time

The plan asks for the whole sign-off run within 60 minutes on 8 cores. Three attempts are
recorded, each a full run on a clean clone (doc/run_time.md gives what changed before each).

- **Attempt 1.** 113 minutes (full sign-off run of commit cb0e26e), with the whole loop at every
  ratio and corner and the kappa sweep of every band.
- **Attempt 2.** 6454 s (CI's own run at the landing of commit a94c3af), with the two-run
  substitute at ss and ff for N = 12 and 14, the step in the settling run, one trial run and the
  kappa bench on its bounding bands at tt.
- **Attempt 3.** 5599 s and 680 CPU-minutes (full .ci/run of commit d2502f0), with the flow cut
  from 29.8 to 16.4 CPU-minutes and the layout fault back in the run.
- **Cause.** The loop benches take 312 CPU-minutes, 39 minutes of all 8 cores, and a whole chain
  33 to 42 CPU-minutes in series, as long as the design review keeps 22 compared cycles at a 2 ps
  step, N = 16 whole at every corner and every ratio whole at tt. The other benches and the
  faults' reruns take about 370 CPU-minutes more, where an hour leaves them about 170.

- **A 3 ps maximum step stopped the whole core at ff.** A whole-core run from rest (ff, band 2,
  10 ns) at 3 ps stopped with "timestep too small" on the reference driver's input, where 200 Ω
  feeds 0.15 fF. With the resistor replaced by a short it stopped on the driver's first inverter
  output, and with the short a 2 ps run stopped on the replica's tail, which the ring bench had met
  before. 2.5 ps ran, but only 10 % faster than 2 ps (101 s against 112 s of CPU). The step stays
  at 2 ps, and the run time is cut by running fewer and shorter whole-core runs instead.
- **A 4 ps maximum step stopped the ring's runs at tt.** The ring deck of commit c8930a7, run
  with a 4 ps maximum step, stopped with "timestep too small" on vctrl after 2.31 ns in band 0
  at vctrl = vdd − 0.35 V and after 0.13 ns in band 7 at the fast clamp, and with 6 ps after
  0.27 and 0.04 ns. At 2 ps both ran. The ring bench keeps its 2 ps step, and its time is cut by
  shorter runs instead.
- **A 3 ps maximum step moved the ripple bench's figures.** Run by `signoff sim` at tt, the ripple
  deck at 3 ps in place of 2 ps took 15051 time points in place of 22572 in band 7, a third fewer,
  but fmid_b7_ghz moved from 4.76884 to 4.76577 (−0.064 %), pushing_ripple_b7_pct from 0.02456
  to 0.02413 (−1.7 %) and pushing_ripple_b0_pct from 0.00367 to 0.00427 (+16 %). Band 0's crest
  and trough differ by only about 0.65 ps over its window, so its figure moves with the step. The
  step stays at 2 ps. The run itself is set by the ripple's crest and trough windows, which open
  3/16 and 11/16 of a ripple period after it starts, and only the 1 ns after the trough window,
  about 1 % of the run, could go.
- **Benches run at a lower priority hit their time limits.** With the kappa, injection and model
  benches and the loop's own substitute and block runs at niceness 10, the whole-loop runs kept
  their cores, but the model bench at every corner and the injection bench ran past their 40 and
  30 minute limits and were stopped, and the substitute's runs at ss and ff waited until the
  whole-loop runs had ended (full sign-off run of commit 84ce154 on a clean clone, stopped after
  its loop figures). The loop bench now runs every one of its runs at full priority, only the
  kappa, injection, model and flow benches run at niceness 10, and every bench's time limit is
  sized for a loaded run.
- **The first compared error missed its target without trial runs.** With the trial runs left
  out, the realignment's last error put the first compared error at 13.5 to 15.1 ps against the
  intended 10 ps at tt and 13.1 to 14.4 ps at N = 16 at ss and ff (same run). One trial run of the
  first cycle now corrects the move once more.
