# Tuning logic

`tune_ctrl` (`rtl/tune_ctrl.sv`) searches the code against the reference clock. It runs a 4-bit successive approximation, most significant bit first, and each trial asks the replica whether the trial code's cutoff lies under the target's threshold. The replica integrates for a counted number of periods of `clk_ref`, and the clocked comparator says whether its output got past Vth. A bit is kept when it did not, so the search ends on the highest code under the threshold.

| Port | Direction | Meaning |
|---|---|---|
| `clk_ref` | input | 1.024 MHz reference, gated inside before any flip-flop |
| `rst_n` | input | reset, low active, acts without the clock |
| `tune` | input | a rising edge starts a search, low aborts it |
| `pd` | input | power-down, aborts a search |
| `code_pin[3:0]` | input | the code pins, which are the target of a search |
| `comp_out` | input | the comparator's decision, high when the replica got past Vth |
| `code_dac[3:0]` | output | the code that drives the DAC |
| `done` | output | high while a result is held |
| `replica_en` | output | replica on, isolation switches closed |
| `int_reset` | output | reset switch across Ct closed |
| `chop` | output | chopper phase |
| `hold` | output | Ct floats and the replica's outputs are shorted |
| `comp_clk` | output | comparator clock, one period high for each trial |

## One search

A rising edge of `tune` sets the request and opens the clock gate. Two edges later the start synchroniser releases the sequencer, which takes the pins as its target on the next edge, switches the replica on and puts code 8 on the DAC. Each trial then runs through five steps.

| State | Periods | `code_dac` | `replica_en` | `int_reset` | `hold` | `chop` | `comp_clk` |
|---|---|---|---|---|---|---|---|
| idle, or aborted | | pins | 0 | 1 | 0 | 0 | 0 |
| settle | 1536 in the first trial, 256 in the others | trial | 1 | 1 | 0 | 0 (1 in the first period after a trial) | 0 |
| integrate | N/2 | trial | 1 | 0 | 0 | 0 | 0 |
| hold | 256 | trial | 1 | 0 | 1 | 0 in the first period, then 1 | 0 |
| integrate | N/2 | trial | 1 | 0 | 0 | 1 | 0 |
| compare | 1 | trial | 1 | 0 | 0 | 1 | 1 |
| finished | | result | 0 | 1 | 0 | 0 | 0 |

Ct is held in reset through the settling wait and released at the edge that starts the integration. After N/2 periods `hold` rises, so Ct floats while the replica's outputs are shorted. The chopper turns over one period later, and the replica settles in its new state for the rest of the hold. `hold` falls 256 periods after it rose, and the comparator clock rises N/2 periods after that. The hold is not counted, so Ct integrates for exactly N periods, and every edge comes from a flip-flop on the same gated clock. The chopper never changes on the edge where `hold` or `int_reset` moves. It goes back to low one period into the next settling wait, or together with `replica_en` after the last trial. The decision is read one period after `comp_clk` rises, so the comparator must decide within that period (the flow's constraint asks for half of it). After the fourth decision `done` rises with the result on the DAC, and the clock gate closes.

The first trial waits 1536 periods (1.5 ms) after `replica_en` rises, because the replica starts from its rails and comes within 0.1% of its current about 0.8 ms later at ss_cold (see the note on the tuning replica). The other trials wait 256 periods (250 µs) for the DAC lines. `signoff sim rtl/dac_settle.toml dac_settle --corner ss_cold --samples 0 -j 1` steps the code of the whole filter (extracted cells) from 8 to 1 and then to 15, as a search can, and `vb1` comes within 0.17 mV of its final value (0.5% of the current it sets) 92.6 µs after the falling step and 36.1 µs after the rising one. ss_cold has the smallest currents, so this is the slowest case. The hold of 256 periods covers the replica's settling after the chopper turns, which takes 150 µs at tt and 240 µs at ss_cold.

A search takes 3 + 1536 + 3 × 256 + 4 (N + 257) periods, that is 3335 + 4N. For example, target 8 (N = 178) takes 4047 periods or 3.95 ms, target 15 (N = 104) takes 3.66 ms, and target 0 takes 8.18 ms, since its count is the longest.

## Mode rules

The state alone chooses what drives the DAC. With `tune` low the pins drive it, during a search the trial code does, and after the search the held result does, with `done` high, until `tune` falls, `rst_n` falls or `pd` rises. Each of these three clears the start synchroniser and through it every flip-flop of the sequencer asynchronously, so the DAC returns to the pins, the replica is switched off and `done` falls at once, with or without the clock. A later rising edge of `tune` starts a new search with the pins of that moment. A pin change during a search waits for the next one.

Releasing `pd` or `rst_n` with `tune` still high starts nothing, because only a rising edge of `tune` sets the request and both clear it. If `clk_ref` stops during a search, the trial code stays on the DAC and the replica stays on, with `int_reset`, `hold` and `chop` as they were, until one of the three aborts arrives.

Every output is a flip-flop of its own (`chop`), a state bit, or is selected by one (`code_dac` by the select bit), so none of them can glitch when the state changes. The pins are sampled once, on the third edge after `tune` rises, and must not move at that moment.

## Clock gate

No flip-flop is clocked outside a search. The gate is the kit's latch-based `sg13g2_lgcp_1`, placed by name in synthesis because the platform lists it as don't-use, and a behavioural latch and AND gate in Icarus. Its enable is the request, while `tune` and `rst_n` are high and `pd` is low, until `done` rises. The request is a flip-flop clocked by `tune` itself, so the enable rises at any moment of `clk_ref` and the sequencer leaves reset only after the two-stage synchroniser.

## Count table

`rtl/tune_counts.svh` is written by `rtl/tune_counts.py` and must not be edited by hand. The replica ramps at Gm·Vt/(2·Ct') and the comparator trips when the ramp reaches Vth, so it trips once Gm·T = 2·Ct'·(Vth/Vt). The filter's cutoff is Gm/(4π·√(C1'·C2')). For each target the count is set at the geometric midpoint f_mid between the target's typical cutoff and the next code's, and rounded to an even number so that both halves are whole:

N = f_ref · (Vth/Vt) · Ct' / (2π · f_mid · √(C1'·C2')) / 0.974

The last code's midpoint takes the step below it. The constants are these.

| Constant | Value | Source |
|---|---|---|
| typical cutoffs | 79.4 Hz (code 0) to 1310.5 Hz (code 15) | `signoff sim signoff/mahogany.toml codes --corner tt --samples 0 -j 1` at a02d50c |
| Vth/Vt | 2 | ratio of identical `rppd` bars in the replica's divider |
| Ct | 20 pF | as drawn |
| Ct'/Ct | 1/0.955 (Ct' = 20.94 pF) | the chopped ramp of `tune_ramp` at tt, 4.55% under Gm·Vt/(2·Ct) |
| secant over small-signal Gm | 0.974 | 451.4 nS from `tune_ramp` against 463.4 nS from `gm_dc` at tt, code 8 |
| C1', C2' | 35.23 pF, 71.76 pF | differential node capacitances of the filter's own capacitors, loads and wire loads, without the cells' parasitics |

The replica's Gm at Vt is its secant value, 2.6% under the small-signal Gm that sets the filter, so the count is divided by 0.974 to put the threshold on the filter's own cutoff. As a check against the note on the tuning replica, code 8's own cutoff (about 737 Hz) needs 189 periods or 185 µs, where the note gives about 190 periods and 186 µs from the replica's Gm and Ct' alone. N runs from 104 (target 15) to 1260 (target 0), 178 at target 8, and rounding moves no threshold by more than 0.91% (target 15).

The count at the target's midpoint returns the nearest code only where the code steps around the result have the target's ratio. The cutoff rises by about 83 Hz a code, so the ratio between neighbouring codes shrinks from 17.5% (codes 5 and 6) to 6.5% (codes 14 and 15), and a spread that moves the result two codes away from the target can end one code off. In the testbench, spread 0.82 takes target 6 to code 8 (+6.5%) where code 7 (-5.9%) is nearer, and spread 1.2 takes target 8 to code 6 (-7.6%) where code 7 (+6.1%) is nearer. A count that depends on the trial code as well as the target would return the nearest code, at the cost of a table of 16 by 15 counts. The stretch row `tune_nearest` prints how many searches miss.

## Testbench and flow

`rtl/run_tb.py` compiles `rtl/tune_ctrl_tb.sv` with the logic in Icarus, runs it and checks that the figures `failures`, `cases` and `not_nearest` were each printed once and that `failures` equals the number of FAIL lines. The testbench models the replica and comparator from the same typical cutoffs and a common cutoff spread. Its Ct integrates only while `int_reset` and `hold` are low, and an offset current of 20% of the signal flips with the chopper, so a hold that is counted into the integration or a chopper state that does not last exactly N/2 periods gives a wrong code. It checks that no output is unknown after reset, that every search ends on the code the count rule gives, that `replica_en` rises within four periods of `tune`, that the first trial releases Ct no earlier than 1536 periods after `replica_en` rose and every trial no earlier than 256 periods after the code moved, that each half of the integration lasts N/2 periods and the hold 256, that the chopper turns one period after `hold` rises and changes only in the hold or with Ct shorted and never on an edge of either, and that no gated edge occurs outside a search. The cases are the 16 targets at the typical cutoffs, targets 6, 8 and 10 at spreads of 0.82, 1.0 and 1.2, `tune` held high, a one-period `tune` pulse, the clock stopped mid-integration and then `tune` falling, `pd` and `rst_n` mid-search and after a result, a second `tune` edge mid-search, the pins moved mid-search, `tune` falling in the hold and `rst_n` in the first trial's start wait.

`rtl/flow/run_flow.py` runs the OpenROAD flow at `$FLOW_HOME` with `rtl/flow/config.mk` and then reads the routed block with one Liberty corner at a time. The SDC derates every delay by 5%. Idle power comes from the flow's power report at the typical corner with every input held static and the gated clock's activity set to zero, while `clk_ref` keeps running into the gate. LVS is not run, because the flow's `make lvs` fails as installed, and the script prints that. The readers of the timing, power, router and KLayout reports, and that of `rtl/run_tb.py`, are tested on copies of one run's output in `tests/cases/`, along with garbled and missing reports, which must fail.

## Results

From `signoff sim signoff/mahogany.toml tune_tb --corner tt --samples 0 -j 1` and the same for `tune_flow`, with the logic of commit 35e81f6 and the scripts of cebb76f.

| Figure | Value | Row |
|---|---|---|
| testbench failures, 36 cases | 0 | `tune_logic`, at most 0 |
| searches not on the nearest code | 3 | `tune_nearest`, stretch (missed) |
| setup and recovery slack, slow / fast Liberty corner | 487.45 / 488.10 ns | `tune_setup_slack`, at least 0 |
| hold and removal slack, slow / fast | 0.280 / 0.118 ns | `tune_hold_slack`, at least 0 |
| violations after detailed routing | 0 | `tune_route_drc`, at most 0 |
| KLayout deck, rules of the block | 0 | `tune_block_drc`, at most 0 |
| KLayout deck, global density and coverage rules | 15 | none, left to the chip's fill |
| idle power at the typical corner | 58.02 nW | `tune_idle_power`, at most 20 (missed) |
| of which leakage | 41.41 nW | |
| of which the clock gate | 16.98 nW | |

The setup slack is that of `comp_out`, whose input delay is half a period. The three searches off the nearest code are the two of the count table's section, target 8 at spread 1.2 counted twice because the case of `tune` held high repeats it. The testbench runs in about 3 s and the flow in about four minutes on two cores. The block holds 31 flip-flops and the clock gate among 248 cells before filling, on 138.7 µm square. The hold state bit and the two more counter bits that the start wait needs added 6 nW of leakage to the earlier 35 nW.

## Failures on the way

The first routed block drew 410 nW outside a search. The platform's filler list includes decap cells, and the decaps among the 597 fillers leaked 356 nW. Fillers are now `sg13g2_fill_1` and `sg13g2_fill_2` only. Synthesis of the first version, an up-counter compared against the table and mapped for speed, estimated 42 nW of leakage for the logic. Mapping for area and a counter that is loaded from the table and runs down to zero brought that to 32 nW, and the flow no longer buffers the 17 ports. The routed block, with its repair buffers and clock tree, now leaks 35 nW.

The idle power still misses 20 nW. The leakage of 31 flip-flops is 15 nW alone, and the latch-based clock gate draws about 16 fJ on every edge of `clk_ref` at its clock pin, 17 nW while the gate is closed, so the idle logic does not draw leakage only. Stopping `clk_ref` outside a search, or a plain AND gate whose enable falls on a falling edge (the start synchroniser already absorbs a cut first pulse), would remove the gate's share.

The kit's KLayout deck counts 15 violations on the routed block, all of them rules on a whole chip's density (Metal1 to TopMetal2, Activ and GatPoly) and on the coverage of 800 µm windows. The flow's metal fill did not clear them. They are counted apart and left to the fill of the chip.

When `hold` took a state bit, the select bit moved from bit 4 to bit 5 of the state, but `code_dac` still read bit 4, which had become `replica_en`. The DAC therefore went back to the pins when `done` rose, and the testbench failed 9 checks (results that were the pins' code, and a result that was not held). `code_dac` now reads bit 5.

The first run of the flow after the refactor of its script gave no figures, because the new reader of the power report expected the Total row to end after four numbers, and OpenSTA adds the row's share in percent. The reader now takes that column, and a copy of the report is one of its test cases.

In Icarus, inputs that start at their levels at time zero give no edge to the asynchronous resets, so the flip-flops stayed unknown. The testbench starts its inputs unknown, as at power-up, and then drives `rst_n` low. Icarus 13 also reports a known concatenation as unknown in `$isunknown`, so the testbench reads unknown outputs by reduction.
