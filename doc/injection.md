# Injection bench

The injection bench measures the static error of the injected edge at the mux after the
detector-driven trim, over mismatch seeds. The static error is the crossing of the mux output
(s1p − s1n) with injection against its crossing with sel held on the ring pair, with the reference
edge at the same time in both runs and at the pump's balance for the code that the trim search
selects. A positive error means that the injected edge comes later than the ring's own.

The bench is a command bench, benches/injection.py. Its statistics and search are in
measure/static.py. Every figure it prints is from the schematic.

## Bench circuit

The ring is opened at stage 4. A copy of delay_stage stands in for stage 4, and two sine sources
at N × 250 MHz, swinging between vctrl and vdd, drive its inputs through 200 Ω each. Its outputs
(s4p, s4n) follow vctrl in level and slope as the ring's do, and they carry the loads that stage 4
has in the core: the mux's ring pair, the clk converter and the detector's ring converter. The
other blocks are connected as in mdll_core.

| Instance | Block | Connection in the bench |
|---|---|---|
| Xref | ref_buffer | ref_in from a CMOS edge through two inverters, ref_p/ref_n and ref_pfd as in the core |
| Xring | delay_stage | Stage 4 copy, driven by the bench's sine pair |
| Xmux | mux_stage | In the core's place, loaded by Xstage2 and the phase converters |
| Xstage2, Xstage3 | delay_stage | The mux's next stage and its own load, Xstage3 ending in 30 fF a side |
| Xclk, Xphase_a, Xphase_b | ring_to_cmos | clk from s4n/s4p, the select phases from s1 |
| Xdiv, Xsel | divider, select_logic | Count the ring copy's cycles and open the window as in the core |
| Xdet | sampling_detector | ref_p/ref_n against s4n/s4p, early loaded by an inverter |
| Xpfd | pfd | ref_pfd against fb |
| Xpump | charge_pump | Only in the charge runs (see below), with its output on the held vctrl |

vctrl is held at a window end by a bench source, and vbn at the replica bias's operating point for
that vctrl and band. The replica and the loop filter are therefore not in the bench. The replica's
mismatch moves the reference path and the ring alike, so leaving it out changes the static error
very little.

## Mismatch

Every transistor of every block in the bench gets the BSIM-CMG instance parameter delvtrand,
drawn from a normal distribution of 15 mV/√nfin. The netlist that signoff passes in
$SIGNOFF_NETLIST is uniquified per instance path, so the detector's two converters, the phase
converters and the nine divider flip-flops each get their own draws. The draws of seed s come from
numpy's default_rng(s) in the order of expansion. The log prints, for every seed, the number of
transistors and the draws of the detector converters' first input devices and of the mux's pairs.
The bench's own sources, drivers and loads carry no mismatch.

## How a case is measured

1. **Warm start.** The bench without mismatch runs from rest, with the PFD held reset and no
   reference edge, to 0.12 ns before the divider's first replaced edge. A snapshot of every node
   ends the run. Each later run of the case starts from it, with an operating point that holds
   every node at its snapshot voltage and solves the devices' internal nodes, so each seed's own
   offsets settle in the first few tens of ps, before the window opens. The reference buffer's
   filtered biases are left free so that they settle on the held vctrl and vbn.
2. **Pump balance.** Charge runs feed two copies of the seed's PFD and pump a reference and an fb
   edge 1 ps either side of a guessed PFD error. The net charge a reference cycle is the integral
   of the pump's output current plus its idle current over the rest of the 4 ns cycle. A secant
   gives the error of zero charge, and the guess for the next code comes from the trim law moved
   by the last code's departure from it. The balance depends on the seed and the window end only,
   so N = 12 and N = 16 share it.
3. **Trim search.** The search follows the calibration logic: code 64 first, then one bit a step
   from the top, each bit kept unless the detector reads early. Each step is a run of the open
   ring with the reference edge placed so that the PFD error lies within 0.2 ps of the code's
   balance, and early is read after the window closes.
4. **Steps decided without a run.** The runs of a case also give the skew between the detector's
   two converter outputs, which falls about one for one as the reference comes later. Every code
   that the search visits gets its own balance from charge runs, and a code whose expected skew at
   that balance lies more than 2.5 ps from zero is decided from its sign without a run of the open
   ring. The log marks such a step with an asterisk. Code 64, every code near the detector's
   switching point and the chosen code are always run. A run that reads against its skew by more
   than the margin stops the bench.
5. **Static error.** The chosen code's run and code 64's run are repeated with inj_en low and the
   reference at the same time, and their mux crossings are compared. The injected crossing is
   moved onto the exact balance along the line through the case's runs. Code 64's error is the
   error before trim.

A seed whose pump balances only beyond a PFD error of 60 ps, outside the select window at 4 GHz,
is counted as unbalanced at that window end, and its cases give no codes or errors. This happens
when a clamp of the pump conducts at the held window end.

## Cases and seeds

Each corner runs four cases, N = 12 and N = 16 at the fast and slow window ends, in the band that
holds N × 250 MHz at that corner. CI runs seeds 1 to 3 in every case.

| Corner | Band at N = 12 | Band at N = 16 |
|---|---|---|
| tt | 0 | 4 |
| ss | 1 | 6 |
| ff | 0 | 2 |

The bands are those that the loop bench's own presets chose in the full sign-off run, so they must
be brought up to date when the ring changes. With the divider released at 0.1 ns, its first fb
edge follows the ring copy's 13th cycle at N = 12 and its 16th at N = 16, and every run checks its
fb edge against that.

## Running the bench

Declared in the sign-off configuration as a command bench, the bench is run by signoff at every
corner as `python3 benches/injection.py`. To run it by hand, set the variables that signoff sets,
with the header and netlist of a sign-off run of the same circuits, and give SIGNOFF_DIR a folder
that holds the .spiceinit of that run:

```
SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_HEADER=.../header.spice \
SIGNOFF_NETLIST=.../cells.spice SIGNOFF_DIR=/path/to/folder python3 benches/injection.py
```

Set INJECTION_SEEDS to run more seeds (at least 2, seeds 1 to INJECTION_SEEDS), for example 20
outside CI. INJECTION_PARALLEL_RUNS lowers the number of ngspice runs at once below its default of 3.
Progress goes to standard error, and the figures to standard output.

| Figure | Meaning |
|---|---|
| trimmed_3sigma_ps | Largest \|mean\| + 3σ of the static error after trim over the corner's cases, given only when every seed balanced |
| untrimmed_3sigma_ps | The same at code 64 |
| trimmed_balanced_3sigma_ps, untrimmed_balanced_3sigma_ps | The same over the seeds that balanced |
| trim_on_rail | Seeds and cases whose search ends on code 0 or 127 |
| unbalanced | Seeds and cases without a pump balance |
| code_\<case\>_s\<seed\> | Chosen code, with static_\<case\>_s\<seed\>_ps and untrimmed_\<case\>_s\<seed\>_ps |
| static_\<case\>_mean_ps, _sigma_ps, _3sigma_ps | Mean, sample standard deviation and \|mean\| + 3σ of a case, and the same for untrimmed |
| decisions_run, decisions_from_skew | Search steps run and decided from the skew |
| runs, cpu_s | ngspice runs and their CPU time (rusage of the children) |

## Results

Every figure below is from the schematic, from runs of the bench by hand with the header and netlist
of the last sign-off run, 3 seeds (seeds 1 to 3) at every corner, on a machine shared with other
runs (load average about 6 on 8 cores).

| Figure | tt | ss | ff |
|---|---|---|---|
| Static error after trim, worst \|mean\| + 3σ over the balanced seeds (ps) | 8.31 (N = 12, fast end) | 10.70 (N = 12, slow end) | 6.78 (N = 12, slow end) |
| Static error before trim, the same (ps) | 17.86 (N = 16, fast end) | 34.45 (N = 12, fast end) | 21.87 (N = 16, fast end) |
| trim_on_rail | 0 | 0 | 0 |
| unbalanced | 2 (seed 3, slow end, N = 12 and 16) | 2 (seed 1, fast end, N = 12 and 16) | 2 (seed 3, slow end, N = 12 and 16) |
| Steps run and decided from the skew | 41, 29 | 49, 21 | 43, 27 |
| ngspice runs, CPU time of the children (s) | 142, 701 | 146, 702 | 136, 707 |
| Wall time with 3 runs at once (min:s) | 4:24 | 4:32 | 4:27 |

The bench in the full sign-off run of commit cb0e26e gave the same figures over the balanced seeds
(8.31, 10.70 and 6.78 ps after trim, unbalanced 2 and trim_on_rail 0 at every corner), with 720,
711 and 794 s of CPU at tt, ss and ff.

At tt the chosen codes and the static errors after and before trim were:

| Case | Seed 1 | Seed 2 | Seed 3 | Mean and σ after trim (ps) |
|---|---|---|---|---|
| N = 12, fast end | 66: −5.43, −5.71 | 63: −6.89, −4.23 | 44: −5.89, +4.12 | −6.07, 0.75 |
| N = 12, slow end | 67: −6.59, −7.21 | 63: −7.01, −4.24 | unbalanced | −6.80, 0.29 |
| N = 16, fast end | 63: −5.14, −4.14 | 63: −5.95, −3.17 | 41: −5.27, +6.46 | −5.45, 0.43 |
| N = 16, slow end | 64: −5.12, −5.12 | 63: −5.62, −2.78 | unbalanced | −5.37, 0.35 |

Each cell gives the code, the static error after trim and the static error at code 64 (ps).

Two results stand out. First, the trim leaves the injected edge about 5 to 7 ps early at the mux
output in every case, with a spread of only 0.3 to 0.75 ps. The detector balances the reference
pair's crossing against the ring pair's at the mux inputs, where it settles with the reference
pair 0 to 4 ps late, but the mux's reference pair (32 fins, 20 nm) carries the edge to the output
6 to 9 ps sooner than its ring pair (96 fins, 120 nm) carries the ring's own. The detector
cannot see that difference, so the trim does not remove it. Second, one seed at each corner has no
balance at one window end, because a clamp of the pump conducts with vctrl held there. At tt the slow-end clamp of seed 3 sinks 2.0 µA
with vctrl 26 mV inside its tap (the mirror loads of its amplifier draw +20 and −19 mV in that
seed), while seeds 1 and 2 leak under 0.4 nA through it. The clamp taps divide vdd, so they move
against the vdd-referred window at the other corners. At ss the fast-end tap sits only 2.7 mV
outside the window (0.2223 V against vctrl at 0.225 V), and seed 1's follower sources 28 µA. At ff
the slow-end tap sits 9.3 mV outside the window, and seed 3's sink takes 284 µA. These currents are
from operating points of the seed's pump alone with vctrl held at the window end.

## Known limits

- The lock check that follows the search in the logic (reading c and c + 1) is not run. The error is
  taken at the code that the search ends on.
- The detector races the reference pair against the ring pair at the mux inputs, so the bench
  measures at the mux output an offset that the trim cannot remove (see Results).
- With 3 seeds a case's σ is known only to within a factor of about 2. A run at one corner takes
  about 700 to 750 CPU-seconds, of which the four warm runs take about 190 and each further seed
  about 180, so 20 seeds take about an hour of CPU a corner.
- The band of each case is a fixed table, and the divider's first window was found at tt. A run
  whose fb edge does not fall where the table expects stops with an error rather than giving a
  figure.
