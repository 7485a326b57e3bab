# cistern-edge

cistern-edge is a multiplying DLL that makes an accelerator's core clock of 3.0, 3.5 or 4.0 GHz
from a 250 MHz reference (N = 12, 14 or 16) on ASAP7 FinFETs at 0.7 V. A four-stage differential
ring with symmetric loads takes the reference edge in its first stage once every N cycles, and a
detector at that mux trims the pump so the injected edge lands on the ring's own edge. It is a
pre-layout design: every block is a hand-written SPICE subcircuit, simulated in ngspice 45 on the
kit's predictive models.

```
                 +------------+  ref_p/ref_n   +-----------+   +-------------+
 ref_in -------->| ref_buffer |--------------->| mux_stage |-->| delay_stage |x3 --+--> output_buffer --> clk_out
                 +------------+                +-----------+   +-------------+     |
                   |  ref_pfd                     ^ sel    ^ ring pair (stage 4)   |
                   |                              |        +-----------------------+
                   v                        +--------------+     +---------+       |
                 +-----+    up/dn   +-------| select_logic |<-tc-| divider |<-clk--+ (ring_to_cmos)
        fb ----->| pfd |----------->| pump  +--------------+     +---------+
                 +-----+            | trim  |--> loop_filter --> vctrl --> loads, replica_bias --> vbn
                                    +-------+
   sampling_detector: ref pair and ring pair --> two converters --> arbiter --> early (to the logic)
```

## Results

Each figure names the run that made it and its source. Every figure here is from the schematic
(no block is drawn yet) or from the model. The sign-off rows and their limits are the
specification's, in signoff/mdll.limits.toml. Rows not yet met or not yet built are listed in
signoff/pending and printed by CI.

RESULTS_TABLE

## Setting up and running

On a fresh machine of this kind (ngspice 45, the ASAP7 kit under $PDK_ROOT and `signoff` on the
path), these two commands do all the set-up:

```
make setup signoff      # installs the Python packages, then runs the sign-off of every bench at every corner
bash .ci/run            # installs, builds, runs the unit tests and the sign-off, and prints signoff/pending
```

The project needs the `signoff` command, the project's sign-off tool. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in signoff/pending. CI fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

While designing, run one bench at one corner:

```
make ring CORNER=tt      # also divider, ripple, pump, detector and loop
make plots               # doc/tuning_tt.png from its own runs, doc/lock_n16.png from the last loop run at tt
```

A full sign-off run takes about an hour on 8 cores, over the half hour aimed at, because the
whole-loop runs alone take 25 to 35 minutes a corner. pytest, scipy and matplotlib are installed
with pip by .ci/run and by `make setup`.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | One subcircuit a block, and mdll_core.sp, which connects them |
| benches/ | ngspice decks of the ring, ripple, divider, pump and detector benches, and the loop bench script |
| measure/ | Edge, lock, spur and pushing measurements that the loop bench uses |
| scripts/ | Netlist rules (check_netlists.py) and the plots |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, with their inputs in tests/cases/ |
| doc/ | Design notes, design review, failures and plots |

doc/design.md describes the blocks and the changes from the plan, doc/design_review.rst the review
cases and their coverage, and doc/failures.md each design failure met.
