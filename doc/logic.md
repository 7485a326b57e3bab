# Calibration and lock logic

mdll_ctrl is the MDLL's control logic, in synthesisable SystemVerilog under rtl/. After you set
enable, it waits for the bias, picks the ring band by counting fb against the reference, closes
the loop on a reference edge, trims the pump's up current from the detector's decision until the
injected edge lands on the ring's own edge, and then raises locked. While locked it compares fb
with the reference and starts again if the two drift apart. A host reads and controls it over APB.

The logic has three clock domains. ref_clk (250 MHz) runs the sequencer, pclk runs the registers
and watches the reference, and fb_clk (the divider output) runs only a Gray-coded edge counter.

## Operation

Every time below is in reference cycles of 4 ns, and each is a module parameter.

1. **Bias.** bias_en is raised with hold = 01, so vctrl sits at mid-window. The wait lasts 25
   cycles. div_en is raised 8 cycles before the end, so the fb counter has left reset when the
   first count starts.
2. **Band search.** Injection is off and the divider runs free with hold = 01. A binary search
   sets one band bit a step, from band 4. Each step waits 3 cycles after the band changes and then
   counts fb edges over 32 reference cycles. A count above 32 reads fast and clears the bit. The
   search ends on the highest band that does not read fast, and its faster neighbour is always
   the last band that read fast.
3. **Neighbour check.** The result band is counted once more over 64 cycles. If it reads slow,
   and its faster neighbour's count (scaled to 64) lies nearer to 64, the neighbour is taken.
4. **Window end.** Only when the search ends on band 0 reading fast, or on band 7 reading slow,
   is vctrl held at the end of the window that moves the ring toward the target (hold = 10, the
   slow end, for band 0, and hold = 11, the fast end, for band 7). After 4 cycles the ring is
   counted. When the count after 32 cycles already misses or reaches the target by two counts,
   that decides. Otherwise the count runs to 100 cycles, which resolves 1%, so a target 1% inside
   the window end is reached and one 1% outside it is not. Error 1 is raised only if the target
   is still missed. When the 32-cycle look finds the target reached and the mid-window count
   lay nearer to it than the window-end count, hold returns to 01 for 4 cycles before the
   closure, so the loop starts from the nearer point.
5. **Closure.** div_en falls for 2 cycles (4 after a return to mid-window) and then rises from
   a ref_clk flop, together with inj_en and hold = 00, so the divider restarts on a reference
   edge. pfd_rst falls on the falling edge after the next reference edge, so the PFD never sees
   the lone edge that restarted the divider.
6. **Settling.** The loop runs at trim code 64 for at least 52 cycles, and then until early has
   kept one value for 16 cycles in a row, for 120 cycles at most.
7. **Trim search.** A binary search on trim[6:0] from code 64 reads the detector over 16
   cycles a step, after a wait sized to the size of the step (see Waits). A step keeps its bit
   unless more than 8 of the 16 decisions are early.
8. **Lock check.** The code c from the search and the code c + 1 above it are read again, each
   after a 9-cycle wait (50 cycles for both). locked is raised, at code c, when c + 1 does not
   read late and c does not read early, so the decision changes sign within one code. A read of
   c + 1 that is late moves the pair up one code, and a read of c that is early moves it down one
   code, and the check goes on from there.

During settling, trim and lock check, and while locked, fb is counted against the reference over
windows of 32 cycles. A window that is off by more than one count restarts the band search. While
locked this also raises error 4 and drops locked. For a restart the divider is stopped for two
cycles and started again 8 cycles before the band search, as at the end of the bias wait, so a
divider that lost its count is cleared. The sequencer shows the bias state meanwhile.

Clearing enable at any time returns the sequencer to idle, with every output at its reset value
and the error code cleared.

## Trim direction

early is high when the ring edge reached the mux before the reference edge, so the static error
(reference crossing minus ring crossing at the mux) is positive. Both pump currents flow for the
PFD's reset delay t_rst in every cycle. With an up current x times the down current and x above 1,
the pump is balanced only when the down pulse is longer, so the loop settles with fb ahead of the
reference at the PFD by t_rst (x − 1), and the ring edge moves earlier at the mux by the same
amount. A higher code therefore makes the static error more positive.

The search lowers the code when the read is early and raises it when the read is late, and it
settles on the highest code that does not read early. A read of exactly 8 early decisions out of
16 counts as late in the search and as neither early nor late in the lock check.

## Waits

Each wait is sized for the smallest loop gain, g_min = 0.14. With |κ| up to 0.15 the slow root of
the loop is 0.88, so an error halves in 5.4 cycles. A read decides right when the transient left
by its code step has fallen under half a code by the middle of its 16 decisions. The wait before
a read after a step of 2^b codes is therefore 5.4 (b + 1) − 8 cycles, rounded up with margin.

| Read | Code step | Wait (cycles) |
|---|---|---|
| Bit 6 (code 64) | none, after settling | 3 |
| Bit 5 | 32 | 25 |
| Bit 4 | 16 | 20 |
| Bit 3 | 8 | 15 |
| Bit 2 | 4 | 10 |
| Bit 1 | 2 | 5 |
| Bit 0 | 1 | 3 |
| Lock check, each of two reads | 1 | 9 |
| Far end of the trim range | up to 127 | 40 |

The settling wait of 52 cycles, with the 11 cycles to the middle of the first read, brings a
starting error of 300 ps under 0.1 ps, which is under half a code. A closure that puts the
reference outside the select window (a phase error near half a reference period, or a band whose
mid-window frequency is a few percent off) makes the loop ring for 80 cycles or more, and the
decision then flips every few cycles. Settling goes on until the decision has held still for 16
cycles, so the first read never falls on that ringing. When the balance lies within about a code
of 64 the decision never holds still, and settling ends after 120 cycles.

## Lock time

The table gives the time from the cycle in which the sequencer sees enable to the rise of locked,
with no restart. The crossing of enable from pclk adds about 4 reference cycles before it.

| Step | Cycles |
|---|---|
| Bias | 25 |
| Band search, 3 steps of 3 + 32 | 105 |
| Neighbour check, 3 + 64 | 67 |
| Window end, 4 + 32 (band 0 fast or band 7 slow only) | 36 |
| Closure | 3 |
| Settling | 52 |
| Trim search, 7 reads of 16 and their waits | 193 |
| Lock check | 50 |
| Total without the window end | 495 (1.98 µs) |
| Total with the window end | 531 (2.12 µs) |

Both totals hold the lock-time budget of 2.4 µs at g_min in the architecture's Budgets section.
LOCK_CYCLES reads these totals. Some cases take longer:

| Case | Extra cycles |
|---|---|
| Window-end count run to 100 cycles, window end within about 5% of the target | 68 |
| Return to mid-window before the closure | 2 |
| Settling extended while the decision still changes | up to 68 |
| Each extra move of the lock check | 25 |
| Restart of the band search after a count mismatch | 10, then the band search and all after it |

A target within about 5% of a window end therefore locks in 599 cycles (2.40 µs).

## Errors

| Code | Cause | Action |
|---|---|---|
| 0 | None. | |
| 1 | The target lies outside every band, even at the window end. | The sequencer stops. |
| 2 | The decision does not change sign over the trim range. | The sequencer stops. |
| 3 | The reference is lost. | The ref_clk domain is held in reset. |
| 4 | Lock was lost while locked. | The band search restarts. |

Error 1 and error 2 stop the sequencer with hold = 01, inj_en and div_en low, pfd_rst high and the
bias on. band and trim keep the codes that failed, so you can read them in CODES. Clear enable to
leave the stop, which also clears the code.

Error 2 is raised only after both ends of the range are read. When the lock check finds that
code 127 reads late, code 0 is read after a 40-cycle wait, and error 2 is raised unless code 0
reads early. When code 0 reads early, code 127 is read in the same way. If the far end disagrees
with the near one, the trim search is run once more from code 64 before error 2 is raised.

Error 4 is cleared when locked rises again. Because the fb count is sampled on the falling edge of
ref_clk, while fb and the reference edges coincide on the rising edge in lock, a locked loop reads
exactly 32 counts a window, and one count of tolerance covers a stray reading (design review
finding R12).

## Reference loss

The pclk domain watches a copy of ref_clk divided by 8, through a two-flop synchroniser. When it
has not changed for 6 pclk cycles, the loss flag is set, error 3 is shown and the error event is
raised. The flag resets the ref_clk domain at once, so locked falls and hold returns to 01 within
the pclk cycle that sets it. bias_en falls too. When the copy changes again, the flag clears and
the reset is released on ref_clk edges, so the sequencer starts again with the bias wait if enable
is still set. Error 3 is then cleared.

With these defaults, a stopped reference is flagged within about 8 pclk cycles at 100 MHz. pclk
must run faster than 62.5 MHz, so that every level of the divided copy is sampled, and slower than
375 MHz, so that 6 pclk cycles outlast one level. REF_DIV_BIT and LOSS_CYCLES set these limits.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, 250 MHz. |
| pclk | in | 1 | APB clock, asynchronous to ref_clk. |
| fb_clk | in | 1 | Divider output. |
| rst_n | in | 1 | Asynchronous reset, active low. |
| psel, penable, pwrite | in | 1 each | APB control. |
| paddr | in | 5 | APB byte address. |
| pwdata | in | 16 | APB write data. |
| prdata | out | 16 | APB read data. |
| pready | out | 1 | Always 1. |
| pslverr | out | 1 | High in the access phase to an unknown address. |
| early | in | 1 | Detector decision, high when the ring edge came first. |
| bias_en | out | 1 | Bias enable. |
| hold | out | 2 | 00 pump drives vctrl, 01 held mid-window, 10 held at the slow end, 11 held at the fast end. |
| inj_en | out | 1 | Injection enable. |
| div_en | out | 1 | Divider enable. |
| pfd_rst | out | 1 | Holds the PFD reset while high. |
| band | out | 3 | Ring band, 0 slowest. |
| trim | out | 7 | Pump up-current trim. |
| nsel | out | 2 | 00 N = 12, 01 N = 14, 10 N = 16. |
| locked | out | 1 | Lock found and held. |
| irq | out | 1 | Interrupt, high while an enabled event is set. |

After reset, hold = 01, bias_en, inj_en and div_en are low, pfd_rst is high, band = 0,
trim = 64, nsel = 00, and locked and irq are low. Every output is a flop or, for prdata, pready
and pslverr, a decode of flops and the APB inputs.

## Registers

Addresses are byte addresses with a stride of 4. There are no wait states. An unknown address
reads 0 and gives pslverr, and writes to read-only registers are ignored.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | [0] enable, [2:1] nsel, [3] irq on lock, [4] irq on error | 0 |
| 0x04 | STATUS | read | [0] locked, [3:1] error code, [4] reference lost, [8:5] sequencer state | 0 |
| 0x08 | CODES | read | [2:0] band, [9:3] trim | 0x200 |
| 0x0C | EVENTS | read, write 1 to clear | [0] lock gained, [1] error raised | 0 |
| 0x10 | LOCK_CYCLES | read | Reference cycles from enable to the last rise of locked, saturating at 0xFFFF | 0 |

irq is the OR of EVENTS[0] with CTRL[3] and EVENTS[1] with CTRL[4], registered on pclk. An event
that is set in the same cycle as a write that clears it stays set.

nsel is taken from CTRL when the sequencer leaves idle. To change N, clear enable, then write the
new nsel with enable set. The sequencer sees enable low only when it stays low for at least 3
reference cycles, which two APB writes in a row always give at a pclk under 375 MHz.

| State | Code |
|---|---|
| Idle | 0 |
| Bias | 1 |
| Band search | 2 |
| Neighbour check | 3 |
| Window end | 4 |
| Closure | 5 |
| Settling | 6 |
| Trim search | 7 |
| Lock check | 8 |
| Locked | 9 |
| Stopped on error 1 or 2 | 10 |

STATUS, CODES and LOCK_CYCLES are copies taken across from the ref_clk domain, so they trail it
by a few cycles of each clock. While the reference is lost they read as after reset, except for
the error code and the loss bit.

## Clock domains and crossings

Each domain is reset asynchronously by rst_n and released by two flops on its own clock. The
ref_clk sequencer's reset is also asserted by the loss flag. The fb domain's reset is taken from
the reference side's released reset. It is still asserted at once by rst_n, and it lets an
event-driven simulation reset the fb counter when fb_clk is stopped and rst_n starts low.

| From | To | Signals | Crossing |
|---|---|---|---|
| fb_clk | ref_clk | 8-bit fb edge count | Gray code, two flops on the falling edge of ref_clk |
| detector | ref_clk | early | Two flops on the falling edge of ref_clk |
| pclk | ref_clk | enable, nsel | Two flops each, taken when two cycles in a row agree |
| ref_clk | pclk | locked, error, state, band, trim, LOCK_CYCLES, event toggles | Request and acknowledge handshake, each through two flops |
| ref_clk | pclk | Reference divided by 8 | Two flops, then a change detector |
| pclk | ref_clk | Loss flag | Asynchronous reset assertion, released by two ref_clk flops |

The status handshake resends its word whenever the last one was taken, so a host side that was
cleared is brought up to date without a change of the data. The falling-edge flops of the fb
count and of early feed the rising-edge sequencer through half a reference cycle.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_CYCLES | 25 | Bias wait |
| DIVIDER_LEAD | 8 | div_en rises this many cycles before the bias wait ends |
| STEP_GAP | 3 | Wait after a band change before a count |
| STEP_CYCLES | 32 | Band search count |
| FINAL_CYCLES | 64 | Neighbour check count, a multiple of STEP_CYCLES |
| END_WAIT | 4 | Wait for vctrl to reach the window end |
| END_CYCLES | 100 | Window-end count |
| SETTLE_CYCLES | 52 | Shortest settling after closure |
| SETTLE_LIMIT | 120 | Longest settling after closure |
| QUIET_CYCLES | 16 | Cycles of unchanged decision that end settling |
| TRIM_WAIT | 25 | Wait before the read after a 32-code step |
| TRIM_WAIT_STEP | 5 | Wait removed for each halving of the step |
| READ_MIN_WAIT | 3 | Shortest wait before a read |
| CHECK_WAIT | 9 | Wait before each lock check read |
| JUMP_WAIT | 40 | Wait before a read at the far end of the trim range |
| MONITOR_CYCLES | 32 | Window of the fb count check |
| REF_DIV_BIT | 2 | The loss monitor watches bit REF_DIV_BIT of a reference counter |
| LOSS_CYCLES | 6 | pclk cycles without a change before the loss flag is set |

## Checks

The logic must pass `verilator --lint-only -Wall rtl/*.sv` with no warning, and
`yosys -p "read_slang rtl/*.sv --top mdll_ctrl; synth -top mdll_ctrl; check -assert"` with no
latch.

benches/logic_reset.sv is the reset test, run in Icarus:

```
iverilog -g2012 -o build/logic_reset.vvp benches/logic_reset.sv rtl/*.sv
vvp -n build/logic_reset.vvp
```

It holds rst_n low with every input driven and all three clocks running, checks every output,
releases rst_n, runs at least 8 cycles of each clock and checks every output again. prdata and
pslverr are checked at all 32 addresses. It prints one line per output and check, the name of
every output bit that was x or z at either check, and last `unknown_outputs = K`, the number of
such bits. The test passes at K = 0.
