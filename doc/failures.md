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

### spur, attempt 1

- **Figure.** −26.7 dBc at tt, −27.3 dBc at ss and −21.4 dBc at ff, against at most −35 dBc.
- **Cause.** It was read over the last eight cycles before the step of N = 16 runs that had not
  settled, so the clock's period still moved from cycle to cycle. The static error at the mux in
  those cycles was −9.8 ps at tt.
- **Next.** Read it again from a settled run, with the trim code from the bench's own search.
