# Bring-up code

The bring-up code is a small register driver in C (sw/mdll.h and sw/mdll.c, C99 or later). It
talks to the APB register block of mdll_ctrl through a bus interface that your platform supplies,
powers the MDLL up at N = 12, 14 or 16, follows the sequencer through the band search and the trim
by polling STATUS, and reports lock, a logic error or a lost reference as a distinct result code.
The band search and the trim themselves run in the logic, as described in Calibration and lock
logic, Operation. The driver only starts them and watches them.

Every poll is counted, and every wait ends after a set number of polls, never after a time. The
driver has no clock of its own. Between polls it asks the platform to let a number of bus clock
cycles pass.

## Bus interface

You fill in a `struct mdll_bus` and hand it to `mdll_init` with the base address of the register
block.

| Member | Meaning |
|---|---|
| `read(context, address, &data)` | One APB read. Returns 0, or nonzero when the transfer ended with pslverr. |
| `write(context, address, data)` | One APB write, with the same return value. |
| `wait(context, cycles)` | Lets the given number of bus clock cycles pass. May be NULL, and the polls then run back to back. |
| `log(context, message)` | Receives one line for every refusal and failure. May be NULL. |
| `context` | Passed unchanged to each of the above. |

`mdll_init` sets the device's limits to their defaults, and you can change them before the first
call.

| Field | Default | Meaning |
|---|---|---|
| `poll_limit` | 100 | Polls of STATUS in one wait. A bring-up draws its power-up, band and lock polls from one such budget. |
| `poll_gap` | 16 | Bus cycles between two polls |
| `recover_limit` | 1 | Recoveries that `mdll_bringup` tries when the reference is lost during bring-up |

A poll reads STATUS and CODES. With the model's pclk of 100 MHz, a poll and its gap take 22 bus
cycles (220 ns), so the default limit covers about 22 µs.

## Register access

The register map follows Calibration and lock logic, Registers. The header gives every offset as
`enum mdll_register` and every field as a mask and a shift.

| Offset | Name | Driver access |
|---|---|---|
| 0x00 | CTRL | read and write |
| 0x04 | STATUS | read |
| 0x08 | CODES | read |
| 0x0C | EVENTS | read, write 1 to clear |
| 0x10 | LOCK_CYCLES | read |

`mdll_read` and `mdll_write` check the offset before they touch the bus. An offset that is not in
the table, unaligned ones included, gives `MDLL_ERR_ADDRESS`, and a write to STATUS, CODES or
LOCK_CYCLES gives `MDLL_ERR_READ_ONLY`. Both are logged with the offset and the register's name,
and neither reaches the bus. The logic itself answers an unknown address with pslverr and ignores
a write to a read-only register, so a refusal in the driver never looks like a success. A transfer
that ends with pslverr gives `MDLL_ERR_BUS`.

## Functions

| Function | What it does |
|---|---|
| `mdll_init(device, bus, base)` | Copies the bus and sets the default limits. |
| `mdll_read(device, offset, &value)` | Reads one register. |
| `mdll_write(device, offset, value)` | Writes CTRL or EVENTS. |
| `mdll_read_status(device, &status)` | Reads STATUS and CODES and decodes locked, error, lost, state, band and trim. |
| `mdll_enable(device, ratio)` | Writes enable and nsel for N = 12, 14 or 16 and keeps the interrupt enables. |
| `mdll_disable(device)` | Clears enable and polls until the sequencer shows idle with no error. |
| `mdll_wait_lock(device, &report)` | Polls through power-up, band search and trim until locked, then reads LOCK_CYCLES and clears the lock event. |
| `mdll_bringup(device, ratio, &report)` | The whole bring-up below. |
| `mdll_check(device, &status)` | One poll: `MDLL_OK` while locked, otherwise the reason. |
| `mdll_recover(device, &report)` | Waits for the reference to return and polls lock again. |
| `mdll_result_name(result)`, `mdll_result_text(result)` | The code's name and a short message. |

The report gives the polls of each step (`start_polls`, `band_polls`, `lock_polls`,
`loss_polls`), the band and trim codes at lock, `lock_cycles` from LOCK_CYCLES, EVENTS as read
after lock, the recoveries taken, and the last status read.

## Bring-up sequence

`mdll_bringup` runs these steps:

1. **Stop.** Enable is cleared and STATUS is polled until the sequencer is idle with error 0. The
   two writes that follow keep enable low for far longer than the 3 reference cycles that the
   sequencer needs to see it.
2. **Clear events.** Both EVENTS bits are written with 1.
3. **Power up.** CTRL is written with enable and the nsel of N. STATUS is polled until the state
   leaves idle, which is the bias wait.
4. **Band search.** STATUS is polled until the state reaches the closure or later. CODES then
   holds the band.
5. **Trim and lock.** STATUS is polled until locked is set.
6. **Lock time.** LOCK_CYCLES is read, and the lock event in EVENTS is read and cleared.

Steps 3 to 5 share one budget of `poll_limit` polls. Every poll also looks at the error code and
the loss bit. Error 1 gives `MDLL_ERR_RANGE` and error 2 gives `MDLL_ERR_TRIM` at once, with band
and trim left in the report so that you can read which codes failed. Error 4 does not end the
wait, because the logic restarts the band search by itself.

## Lost reference

While the reference is missing, STATUS shows error 3 and the loss bit, and the sequencer is held in
reset. When the reference returns, the logic starts again from the bias wait with enable still
set. `mdll_recover` follows that:

1. STATUS is polled, for at most `poll_limit` polls, until the loss bit clears. Otherwise the result
   is `MDLL_ERR_REF_LOST`.
2. If CTRL no longer holds enable, it is written again.
3. Lock is polled as in steps 3 to 6 above, with a new budget. If the sequencer does not leave idle,
   the driver clears enable, sets it again once and polls once more.

`mdll_bringup` calls `mdll_recover` by itself when it sees the loss during bring-up, up to
`recover_limit` times. After lock, you call `mdll_check` from time to time, and `mdll_recover`
when it returns `MDLL_ERR_REF_LOST` or `MDLL_ERR_LOCK_LOST`. The driver does not use irq.

## Result codes

| Code | Name | Returned when |
|---|---|---|
| 0 | `MDLL_OK` | The call did what it was asked. |
| 1 | `MDLL_ERR_ADDRESS` | The offset has no register. Nothing was sent on the bus. |
| 2 | `MDLL_ERR_READ_ONLY` | A write to STATUS, CODES or LOCK_CYCLES. Nothing was sent on the bus. |
| 3 | `MDLL_ERR_BUS` | A transfer ended with pslverr. |
| 4 | `MDLL_ERR_ARGUMENT` | N is not 12, 14 or 16, or a pointer is NULL. |
| 5 | `MDLL_ERR_START` | The sequencer did not leave idle within the poll limit. |
| 6 | `MDLL_ERR_RANGE` | Logic error 1, the target lies outside every band. |
| 7 | `MDLL_ERR_TRIM` | Logic error 2, the trim did not converge. |
| 8 | `MDLL_ERR_REF_LOST` | The loss bit is set, or stayed set for the poll limit during a recovery. |
| 9 | `MDLL_ERR_LOCK_TIMEOUT` | No lock within the poll limit. |
| 10 | `MDLL_ERR_LOCK_LOST` | `mdll_check` found the loop not locked. |
| 11 | `MDLL_ERR_STOP_TIMEOUT` | The sequencer did not return to idle within the poll limit after enable was cleared. |

## Testbench

The testbench runs the driver against the real mdll_ctrl inside the real-number models of every
block, described in Loop model and logic bench, with the parameter set of each corner. Exported DPI tasks cannot
hold timing controls in Verilator 5.046 ("Unsupported: Timing controls inside DPI-exported
tasks"), so the C driver cannot wait on pclk from inside an exported task. Instead, a C++ main
(benches/bringup_main.cpp) owns the simulation loop. The driver's bus calls go to the exported
function `apb_start`, which hands the transfer to an APB master process in benches/bringup_tb.sv,
and the main then advances the simulation until `apb_finished` reports the read data and pslverr.
`wait` advances it by whole pclk cycles. Every register access of the driver therefore goes
through DPI to the APB ports of mdll_ctrl.

The driver is compiled as C by gcc (`-std=c11`) and linked into the Verilator build. The harness
checks the driver's results against the logic's own pins (locked, band, trim, hold, inj_en) and
counts the ring's edges over 64 reference cycles after a 2 µs hold, which must equal 64 N within
one edge.

| Case | Parameter set | What must happen |
|---|---|---|
| lock_{tt,ss,ff}_n{12,14,16} | tt, ss, ff | `MDLL_OK` within the poll limit, LOCK_CYCLES from 1 to 750 (3 µs), pins and CODES agree, lock event set, still locked after 2 µs, 64 N ring edges in 64 reference cycles |
| ref_loss | tt, N = 16 | After lock the reference stops for 2 µs. `mdll_check` gives `MDLL_ERR_REF_LOST` with locked low and hold = 01, then `mdll_recover` gives `MDLL_OK`, and the lock holds. |
| ref_loss_during_bringup | tt, N = 14 | The reference stops 0.5 µs after the call for 1 µs. `mdll_bringup` recovers once and locks. |
| ref_gone | tt, N = 16 | After lock the reference stops for good. `mdll_recover` gives `MDLL_ERR_REF_LOST` after exactly 100 polls. |
| lock_timeout | tt, N = 16, poll limit 4 | `MDLL_ERR_LOCK_TIMEOUT` after exactly 4 polls |
| registers | tt | Reads of 0x14 and 0x02 and a write to 0x20 give `MDLL_ERR_ADDRESS`, writes to STATUS, CODES and LOCK_CYCLES give `MDLL_ERR_READ_ONLY`, and none reaches the bus. pslverr at every one of the 32 offsets agrees with the driver's map, a bus write to CODES leaves 0x200, and CTRL reads back what was written. |
| trim_out_of_reach_early, _late | tt with the path offset 10 ps beyond the trim's reach on each side | `MDLL_ERR_TRIM`, state 10 with error 2, locked low, hold = 01, injection off |
| range_above_bands | tt with the rings scaled so that band 0's slow end is 1.01 × 3 GHz, N = 12 | `MDLL_ERR_RANGE`, state 10 with error 1, as above |
| range_below_bands | tt with the rings scaled so that band 7's fast end is 0.99 × 4 GHz, N = 16 | `MDLL_ERR_RANGE`, as above |

Each case prints a progress line. The bench prints `cases`, `lock_cycles_max` (the longest lock
of the nine lock cases) and `failures`, the sum of every case's failed checks, with a case that
gives no result counted as one. The sign-off row bringup holds `failures` at 0. The bench exits
non-zero when gcc or Verilator fails, or when a case gives no result.

## Building and running

You run the bench outside sign-off with

```
make bringup
```

and inside it with

```
signoff sim signoff/mdll.toml bringup --out build/sim_bringup
```

It builds in its own run folder (build/bringup for `make bringup`, `$SIGNOFF_DIR/bringup` under
signoff), always from scratch, and keeps there the build log, one log per case and the parameter
sets it writes. It needs gcc and Verilator 5 with `--timing`, and runs at most two processes at a
time. To build the harness by hand, compile sw/mdll.c with gcc and give the object to
`verilator --cc --exe --build --timing` with the model, the RTL, benches/bringup_tb.sv,
benches/bringup_main.cpp and `-CFLAGS -Isw`, as the bench does.

The driver also has a unit test on a scripted register block (tests/bringup_driver_test.c), which
pytest builds with gcc and runs, together with the tests of the bench's parsing and parameter
sets.

## Results

These are from the run of `signoff sim signoff/mdll.toml bringup --out build/sim_bringup` on the
tree of commit 5c4677e with the bring-up code and bench added. Every figure comes from the
real-number models with the committed parameter sets, none from transistors.

| Corner | N | Band | Trim | Lock (reference cycles) | Lock (µs) | Polls |
|---|---|---|---|---|---|---|
| tt | 12 | 0 | 47 | 533 | 2.132 | 13 |
| tt | 14 | 1 | 47 | 495 | 1.980 | 12 |
| tt | 16 | 3 | 47 | 495 | 1.980 | 12 |
| ss | 12 | 2 | 46 | 495 | 1.980 | 12 |
| ss | 14 | 4 | 46 | 495 | 1.980 | 12 |
| ss | 16 | 7 | 46 | 533 | 2.132 | 13 |
| ff | 12 | 0 | 45 | 599 | 2.396 | 14 |
| ff | 14 | 0 | 45 | 533 | 2.132 | 13 |
| ff | 16 | 1 | 45 | 495 | 1.980 | 12 |

The lock times lie within the totals and extra cycles of Calibration and lock logic, Lock time,
and under the 750 cycles (3 µs) of the specification's lock-time limit. Every lock held for 2 µs,
with exactly 64 N ring edges in 64 reference cycles.

| Case | Result |
|---|---|
| ref_loss | `MDLL_ERR_REF_LOST` from `mdll_check`, then relocked 495 reference cycles after the restart, 8 polls for the reference |
| ref_loss_during_bringup | `MDLL_OK` after one recovery, 495 reference cycles from the restart |
| ref_gone | `MDLL_ERR_REF_LOST` after 100 polls |
| lock_timeout | `MDLL_ERR_LOCK_TIMEOUT` after 4 polls |
| registers | 6 refusals, none on the bus, pslverr agrees at 32 of 32 offsets |
| trim_out_of_reach_early | `MDLL_ERR_TRIM`, stopped at band 3, trim 127 |
| trim_out_of_reach_late | `MDLL_ERR_TRIM`, stopped at band 3, trim 0 |
| range_above_bands | `MDLL_ERR_RANGE`, stopped at band 0 |
| range_below_bands | `MDLL_ERR_RANGE`, stopped at band 7 |

All 18 cases passed, so `failures = 0`. The bench took 50 s of CPU and 30 s of wall time, of which
the Verilator build took 29 s of wall time, and each case under 0.1 s of CPU. The loss cases ran at tt
only, and none of the cases ran the driver against a gate-level netlist or with a pclk other than
the model's 100 MHz.
