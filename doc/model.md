# Loop model and logic bench

The loop model is a set of real-number SystemVerilog models of the MDLL's blocks, wired around
the real calibration logic (rtl/mdll_ctrl.sv). It is event driven: every block acts only at its
own edges, the ring's phase is integrated between them, and the filter is solved exactly, so a
run of 5 µs takes well under a second. Verilator builds it with real-valued delays on a 1 ps
time unit and a 1 fs precision.

Each block is one file under model/. mdll_model.sv holds the parameter reader, the loop
(mdll_loop) and the model's runs (mdll_model). benches/logic_tb.sv is the logic's testbench on
the same loop, and benches/logic.py runs it.

## Blocks

In the equations below vctrl is the absolute control voltage at the corner's nominal supply.
Both filter capacitors return to vdd, so a supply ripple does not move vctrl against vdd.

**Ring** (ring.sv). In band b the frequency is log-linear in vctrl between the window ends and
is extrapolated out to the clamps:

ln f = ln f_slow(b) + (ln f_fast(b) − ln f_slow(b)) · (vctrl_slow − v) / (vctrl_slow − vctrl_fast)

with v = vctrl − dip, and f is then multiplied by (1 + pushing · Δvdd / vdd). The ring keeps a
phase in cycles and adds ∫ f dt (Simpson's rule) whenever the filter, the dip or the band
changes and at each of its own edges, so a correction that arrives mid-cycle acts from that
moment on. An edge is emitted when the phase reaches one. This is the ring's own edge, which the
divider counts and the output buffer drives. At an injected edge the ring restarts: its next
cycle starts κ · e after the injected edge, with e the injected edge less the ring's own edge.
That is the architecture's Loop dynamics section, e[k] = c + u[k] − x[k] − κ · e[k−1].

**Injection** (injection.sv). The select window opens a quarter period before the replaced
edge and closes a quarter period after it. A reference edge inside the window becomes the
injected edge. A reference that is already high when the window opens switches the mux at the
opening, and one that comes after the window leaves the edge at the closing, where the ring pair
takes over again.

**Divider** (divider.sv). It counts the ring's own edges while div_en is high, with N = 12, 14
or 16 from nsel (11 gives 16). fb rises on the Nth edge and falls N/2 edges later, and tc marks
the cycle whose edge is replaced. When div_en rises, the ring places its edges so that the
first replaced edge lands closure_ps after N periods from the reference edge. Whole periods of
closure_ps go into the divider's starting count, so the ring is never stopped.

**PFD** (pfd.sv). The reference sets up, fb sets dn, and both clear pfd_reset_s after the later
of the two. pfd_rst holds both low. The PFD error is e = t_ref − t_fb.

**Pump** (pump.sv). The down current is icp_dn_a · gain_scale. The up current is the down current
times r = trim_ratio_base + Σ trim_ratio_bit_j over the set bits. Up draws charge from C1, which
lowers vctrl and speeds the ring. With hold = 01, 10 or 11 the pump holds vctrl at vctrl_mid_v,
hold_slow_v or hold_fast_v, the levels that the pump's ladder makes at the corner, and its
currents go to the dummy node.

**Filter** (filter.sv). C1 at the pump output, then R into C2. With a constant pump current I
drawn from C1 over a time t, and τ = R·C1·C2 / (C1 + C2):

C1·v1 + C2·vctrl falls by I·t, and v1 − vctrl relaxes from its start toward −I·τ / C1 as e^(−t/τ).

The state is advanced with these two equations at every change of the pump, so the filter is
exact between events. Both nodes are then clamped to clamp_fast_v and clamp_slow_v. vctrl dips
by dip_v for dip_s at both edges of the reference.

**Detector** (detector.sv). At each injected edge the static error at the mux is
path_offset_s + e, and early is set 20 ps later when that error exceeds detector_offset_s plus a
Gaussian noise of 0.1 ps rms. The noise is about a third of one trim code (0.32 ps at tt), so the
decision dithers at its balance while a 16-cycle average still resolves one code. The noise and
the fb jitter come from seeded generators (+seed).

## Loop gain

g_estimate is the gain of the band a reference cycle with the down current:

g = Kvco,rel · icp_dn_a · gain_scale / ((C1 + C2) · fref), with Kvco,rel = ln(f_fast / f_slow) / (vctrl_slow − vctrl_fast)

For an early reference the up current acts, so the gain is r times higher. To run at g_min or
g_max, you set gain_scale to 0.14 or 0.5 divided by the g_estimate of the band.

## Parameter file

The model reads one file given by +params. Each line is a key and a value in SI units, and a line
that starts with # is a comment. The run stops with an error that names every key that is
missing, repeated, unknown or not a number. model/params/tt.txt, ss.txt and ff.txt are written
from the block runs at each corner.

| Key | Meaning |
|---|---|
| corner | Corner name |
| vdd_v, fref_hz | Nominal supply and reference frequency |
| vctrl_fast_v, vctrl_slow_v | Control window ends where the ring runs were made (absolute; lower vctrl is faster) |
| vctrl_mid_v, hold_fast_v, hold_slow_v | Hold levels of hold = 01, 11 and 10 |
| clamp_fast_v, clamp_slow_v | Clamps |
| ring_b<k>_fast_hz, ring_b<k>_slow_hz | Band k = 0..7 at the window ends |
| pushing_pct_per_pct | Ring pushing under supply ripple, replica active |
| buffer_ps_per_mv | Output buffer delay change per mV of supply |
| icp_dn_a | Pump down current |
| trim_ratio_base, trim_ratio_bit<j> | Up/down ratio at code 0, and the increase of each bit j = 0..6 |
| pfd_reset_s | PFD reset delay |
| c1_f, r_ohm, c2_f | Loop filter |
| kappa | Share κ of the last error that the injected edge carries into the next cycle |
| path_offset_s | Static error at the mux when the PFD error is zero (reference crossing less ring crossing) |
| detector_offset_s | Detector threshold |
| dip_v, dip_s | vctrl dip at each reference edge, depth and duration |

## Running the model

```
make model-executable
build/model/Vmdll_model +params=model/params/tt.txt +scenario=lock +ratio=16
```

| Plusarg | Meaning | Default |
|---|---|---|
| +params=FILE | Parameter file | required |
| +scenario=lock, step or ripple | Run | lock |
| +ratio=12, 14 or 16 | N | 16 |
| +closure_ps=X | Offset of the first replaced edge when div_en rises | 0 |
| +gain_scale=X | Multiplies both pump currents | 1 |
| +seed=N | Detector noise and fb jitter | 1 |
| +max_us=X | Longest wait for lock | 20 |
| +band=K, +trim=C | Codes of the step run | required for step |
| +ripple_mv=X, +ripple_hz=X | Peak supply ripple and its frequency | 10, 20e6 |
| +fb_jitter_ps=X | Uniform jitter of ±X on the logic's fb_clk | 0 |
| +trace | One line for each PFD comparison | off |

Every run prints `name = value` lines and exits with 0. It exits nonzero only when it cannot run
(a bad plusarg or parameter file).

- **lock** enables the logic through CTRL and waits for locked or +max_us. It prints locked,
  lock_time_us (from the CTRL write to the rise of locked, or +max_us without lock), error_code,
  band and trim (read back through STATUS and CODES) and g_estimate of the band.
- **step** bypasses the logic. The codes are held at +band and +trim, vctrl starts where the band
  runs at N · fref, and the divider is released on a reference edge with injection on and the
  pump running. After 300 reference cycles the reference moves by 20 ps. The run prints
  step_error_ps_0 to step_error_ps_6 (the step cycle first), settled_error_ps (the mean of the
  ten cycles before the step), g_estimate and kappa.
- **ripple** locks as above, waits 0.2 µs, then applies the ripple. After two ripple periods it
  records the ring's edges, each moved by the output buffer's delay change, over ten ripple
  periods from a reference edge. Each edge is compared with an ideal grid of 1/(N · fref) from
  that reference edge. Because the injection puts a fixed pattern on the N edges of a reference
  cycle, the mean deviation of each edge position is removed first. supply_jitter_ps is the
  peak-to-peak of what remains, and grid_jitter_ps the peak-to-peak before the pattern is
  removed.

## Agreement with the recurrence

tests/test_logic_bench.py builds the model, runs the step scenario at tt (N = 16, band 3,
trim 127, so the PFD stays on its down side) and compares the errors less the settled error with
measure/recurrence.py's simulate_errors at the model's own g, κ and the filter share a. The test
holds the largest difference over the six cycles after the step under 3% of the largest error
after the step, and checks that a recurrence with twice the gain misses by more than 20%.

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Model (ps) | 20.000 | −0.941 | −4.626 | −4.235 | −3.172 | −2.233 | −1.537 |
| Recurrence (ps) | 20.000 | −0.929 | −4.647 | −4.256 | −3.185 | −2.236 | −1.534 |

Those are from an earlier model/params/tt.txt (g = 0.2345, κ = −0.170, a = 0.923), before the
pump's reference and the kappa bench changed. The largest difference was 0.47% of the largest
error after the step. The test reruns the comparison on the committed set every time.

## Logic bench

benches/logic.py builds logic_tb with Verilator in its own folder ($SIGNOFF_DIR/logic, or
build/logic outside signoff), writes the modified parameter sets that its cases need into that
folder from model/params, and runs the cases two at a time with seed 1. Each case is one run of
logic_tb, which checks itself and prints a FAIL line for each thing that differs. The bench
prints a line per case as it ends, then `failures` (the failed checks over every case) and
`unknown_outputs` from the Icarus reset test benches/logic_reset.sv. When the reset test cannot
be built or run, or prints no count, no unknown_outputs is printed and the bench exits nonzero.

```
python3 benches/logic.py                      # or: make logic
```

The modified sets place the detector's balance through path_offset_s. At a trim code with
ratio r the pump settles where the PFD error is t_rst · (r − 1) for r of one or more, and
t_rst · (r − 1) / r below, so the balance falls at that code when path_offset_s is
detector_offset_s less that error.

| Case | Parameter set | Checks |
|---|---|---|
| lock_<corner>_n<N> | tt, ss, ff at N = 12, 14, 16 | Lock within 3 µs of enable, error 0, locked held for 2 µs more |
| trim_out_of_reach_early, _late | tt with path_offset_s 10 ps beyond the trim's reach on either side | Error 2, locked never raised, hold = 01 and injection off afterwards |
| band0_bottom_0.99, _1.01 | tt with every band scaled so band 0's slow end is 0.99 or 1.01 of 3 GHz, N = 12 | 0.99 locks in band 0 within 3 µs, 1.01 gives error 1 |
| band7_top_1.01, _0.99 | the same for band 7's fast end against 4 GHz, N = 16 | 1.01 locks in band 7 within 3 µs, 0.99 gives error 1 |
| closure_gmin_*, closure_gmax_* | tt, N = 16, gain_scale for g = 0.14 and 0.5 at the band of lock_tt_n16 | Closure at +T/2, −T/2, +0.9T and −0.9T (T = 4 ns) locks within 3 µs |
| trim_wait_code32, 64, 96 | tt with path_offset_s at the detector's balance at that code, g = 0.14 | Lock within 3 µs, no error 2, trim within one code |
| reference_lost | tt, N = 16 | Reference stopped for 2 µs while locked: locked low and hold = 01 within 3 pclk cycles of the loss flag, STATUS shows error 3, lock again within 5 µs of its return with error 0 |
| fb_jitter | tt with the balance at the code whose settled PFD error is nearest zero, so fb sits on the reference edge | fb_clk jittered uniformly by ±3 ps over 10^4 lock windows, no error 4 and locked never falls |
| fb_slip_dropped, fb_slip_added | the same set | Two fb edges dropped from (or added to) the logic's count in one window give error 4 within 3 µs |

The table gives the results of a run of `python3 benches/logic.py` in the work tree, with the
parameter sets now in model/params (model, seed 1). It took 53 s on two cores after the build.

| Case | Result |
|---|---|
| lock_tt_n12, n14, n16 | Locked in 2.152, 2.000 and 2.000 µs |
| lock_ss_n12, n14, n16 | Locked in 2.000, 2.000 and 2.152 µs |
| lock_ff_n12, n14, n16 | Locked in 2.416, 2.152 and 2.000 µs |
| trim_out_of_reach_early, _late | Error 2, then halted with hold = 01 and injection off |
| band0_bottom_0.99, band7_top_1.01 | Locked in band 0 and band 7, both in 2.416 µs |
| band0_bottom_1.01, band7_top_0.99 | Error 1, then halted |
| closure_gmin at +T/2, −T/2, +0.9T, −0.9T | Locked in 2.104, 2.076, 2.000 and 2.000 µs (g = 0.14) |
| closure_gmax at +T/2, −T/2, +0.9T, −0.9T | Locked in 2.124, 2.112, 2.000 and 2.000 µs (g = 0.5) |
| trim_wait_code32, 64, 96 | Trim 31, 63 and 95, locked in 2.000, 2.372 and 2.100 µs, no error 2 |
| reference_lost | Locked low and hold = 01 at the loss flag, error 3 on STATUS, locked again after the return |
| fb_jitter | No error 4 and no fall of locked over 10^4 windows of 32 cycles |
| fb_slip_dropped, fb_slip_added | Error 4 on STATUS |
| Reset test | unknown_outputs = 0 |

The bench reported failures = 0. With the logic fault applied to a copy of the work tree it
reported failures = 8, all from band0_bottom_1.01 and band7_top_0.99.

The slip cases change the logic's fb_clk only. A loop whose PFD also loses an edge makes up the
lost cycle within the window, so the count would not show it. The lock monitor tolerates one
count, so a single dropped or added edge is within its tolerance and two are the least it must
flag.

The fault tests/faults/logic_skip_end_check.patch makes the band search skip its end-of-window
check. With it, the cases band0_bottom_1.01 and band7_top_0.99 close the loop in a band that
cannot reach the target inside the window. The ring then reaches it beyond the window end,
short of the clamp, so the logic locks where it should raise error 1.
