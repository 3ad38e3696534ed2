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
| `comp_clk` | output | comparator clock, one period high for each trial |

## One search

A rising edge of `tune` sets the request and opens the clock gate. Two edges later the start synchroniser releases the sequencer, which takes the pins as its target on the next edge and puts code 8 on the DAC. Each trial then runs through three states.

| State | Periods | `code_dac` | `replica_en` | `int_reset` | `chop` | `comp_clk` |
|---|---|---|---|---|---|---|
| idle, or aborted | | pins | 0 | 1 | 0 | 0 |
| settle | 256 | trial | 1 | 1 | 0 | 0 |
| integrate | N/2, then N/2 | trial | 1 | 0 | 0, then 1 | 0 |
| compare | 1 | trial | 1 | 0 | 1 | 1 |
| finished | | result | 0 | 1 | 0 | 0 |

Ct is held in reset through the whole settling wait and released at the edge that starts the integration. The comparator clock rises at the edge that ends it, so the integration lasts exactly N periods, and both edges come from flip-flops on the same gated clock. The chopper turns over after exactly N/2 periods and stays there through the comparison, because the output was integrated in that state. The decision is read one period after `comp_clk` rises, so the comparator must decide within that period (the flow's constraint asks for half of it). After the fourth decision `done` rises with the result on the DAC, and the clock gate closes.

A search takes 3 + 4 (257 + N) periods. That is 1.49 ms for target 8 (N = 124), 1.29 ms for target 15 and 4.44 ms for target 0, whose count is the longest.

The wait of 256 periods (250 µs) covers the DAC lines. `signoff sim rtl/dac_settle.toml dac_settle --corner ss_cold --samples 0 -j 1` steps the code of the whole filter (extracted cells) from 8 to 1 and then to 15, as a search can, and `vb1` comes within 0.17 mV of its final value (0.5% of the current it sets) 92.6 µs after the falling step and 36.1 µs after the rising one. ss_cold has the smallest currents, so this is the slowest case. The first trial's wait also covers the replica's own start once `replica_en` rises, which the replica has yet to show.

## Mode rules

The state alone chooses what drives the DAC. With `tune` low the pins drive it, during a search the trial code does, and after the search the held result does, with `done` high, until `tune` falls, `rst_n` falls or `pd` rises. Each of these three clears the start synchroniser and through it every flip-flop of the sequencer asynchronously, so the DAC returns to the pins, the replica is switched off and `done` falls at once, with or without the clock. A later rising edge of `tune` starts a new search with the pins of that moment. A pin change during a search waits for the next one.

Releasing `pd` or `rst_n` with `tune` still high starts nothing, because only a rising edge of `tune` sets the request and both clear it. If `clk_ref` stops during a search, the trial code stays on the DAC and the replica stays on until one of the three aborts arrives.

Every output is a state bit of its own or is selected by one (`code_dac` by the select bit), so none of them can glitch when the state changes. The pins are sampled once, on the third edge after `tune` rises, and must not move at that moment.

## Clock gate

No flip-flop is clocked outside a search. The gate is the kit's latch-based `sg13g2_lgcp_1`, placed by name in synthesis because the platform lists it as don't-use, and a behavioural latch and AND gate in Icarus. Its enable is the request, while `tune` and `rst_n` are high and `pd` is low, until `done` rises. The request is a flip-flop clocked by `tune` itself, so the enable rises at any moment of `clk_ref` and the sequencer leaves reset only after the two-stage synchroniser.

## Count table

`rtl/tune_counts.svh` is written by `rtl/tune_counts.py` and must not be edited by hand. For each target the count is set at the geometric midpoint between the target's typical cutoff and the next code's, N = f_ref (Vth/Vt) (Ct/√(C1' C2')) / (2π f_mid), rounded to an even number so that both halves are whole. The last code's midpoint takes the step below it. The typical cutoffs are those of `signoff sim signoff/mahogany.toml codes --corner tt --samples 0 -j 1` at commit a02d50c, from 79.4 Hz at code 0 to 1310.5 Hz at code 15. C1' = 35.23 pF and C2' = 71.76 pF are the differential node capacitances of the filter's own capacitors, loads and wire loads, without the cells' parasitics. Vth/Vt = 2 and Ct = 15 pF are placeholders until the replica is sized, and the script takes the real ones as arguments. With these values N runs from 72 (target 15) to 880 (target 0), 124 at target 8, and rounding moves no threshold by more than 0.83%.

The count at the target's midpoint returns the nearest code only where the code steps around the result have the target's ratio. The cutoff rises by about 83 Hz a code, so the ratio between neighbouring codes shrinks from 17.5% (codes 5 and 6) to 6.5% (codes 14 and 15), and a spread that moves the result two codes away from the target can end one code off. In the testbench, spread 0.82 takes target 6 to code 8 (+6.5%) where code 7 (-5.9%) is nearer, and target 10 to code 13 (+4.2%) where code 12 (-3.2%) is nearer. A count that depends on the trial code as well as the target would return the nearest code, at the cost of a table of 16 by 15 counts. The stretch row `tune_nearest` prints how many searches miss.

## Testbench and flow

`rtl/run_tb.py` compiles `rtl/tune_ctrl_tb.sv` with the logic in Icarus and runs it. The testbench models the replica and comparator from the same typical cutoffs, a common cutoff spread and an offset current of 20% of the signal that flips with the chopper, so a chopper that does not turn over at N/2 gives a wrong code. It checks that no output is unknown after reset, that every search ends on the code the count rule gives, that Ct is released 256 periods after the code moved, that each half of the integration lasts N/2 periods, and that no gated edge occurs outside a search. The cases are the 16 targets at the typical cutoffs, targets 6, 8 and 10 at spreads of 0.82, 1.0 and 1.2, `tune` held high, a one-period `tune` pulse, the clock stopped mid-integration and then `tune` falling, `pd` and `rst_n` mid-search and after a result, a second `tune` edge mid-search and the pins moved mid-search.

`rtl/flow/run_flow.py` runs the OpenROAD flow at `$FLOW_HOME` with `rtl/flow/config.mk` and then reads the routed block with one Liberty corner at a time. The SDC derates every delay by 5%. Idle power comes from the flow's power report at the typical corner with every input held static and the gated clock's activity set to zero, while `clk_ref` keeps running into the gate. LVS is not run, because the flow's `make lvs` fails as installed, and the script prints that.

## Results

From `signoff sim signoff/mahogany.toml tune_tb --corner tt --samples 0 -j 1` and the same for `tune_flow`, with the logic of commit 3e542b6.

| Figure | Value | Row |
|---|---|---|
| testbench failures, 34 cases | 0 | `tune_logic`, at most 0 |
| searches not on the nearest code | 2 | `tune_nearest`, stretch |
| setup and recovery slack, slow / fast Liberty corner | 487.65 / 488.19 ns | `tune_setup_slack`, at least 0 |
| hold and removal slack, slow / fast | 0.300 / 0.127 ns | `tune_hold_slack`, at least 0 |
| violations after detailed routing | 0 | `tune_route_drc`, at most 0 |
| KLayout deck, rules of the block | 0 | `tune_block_drc`, at most 0 |
| KLayout deck, global density and coverage rules | 15 | none, left to the chip's fill |
| idle power at the typical corner | 51.98 nW | `tune_idle_power`, at most 20 (missed) |
| of which leakage | 35.38 nW | |
| of which the clock gate | 16.98 nW | |

The setup slack is that of `comp_out`, whose input delay is half a period. The testbench runs in about a second and the flow in 2.9 minutes on two cores. The block holds 28 flip-flops, the clock gate, five clock buffers and 185 other cells on 133 µm square.

## Failures on the way

The first routed block drew 410 nW outside a search. The platform's filler list includes decap cells, and the decaps among the 597 fillers leaked 356 nW. Fillers are now `sg13g2_fill_1` and `sg13g2_fill_2` only. Synthesis of the first version, an up-counter compared against the table and mapped for speed, estimated 42 nW of leakage for the logic. Mapping for area and a counter that is loaded from the table and runs down to zero brought that to 32 nW, and the flow no longer buffers the 17 ports. The routed block, with its repair buffers and clock tree, now leaks 35 nW.

The idle power still misses 20 nW. The leakage of 28 flip-flops is 14 nW alone, and the latch-based clock gate draws about 16 fJ on every edge of `clk_ref` at its clock pin, 17 nW while the gate is closed, so the idle logic does not draw leakage only. Stopping `clk_ref` outside a search, or a plain AND gate whose enable falls on a falling edge (the start synchroniser already absorbs a cut first pulse), would remove the gate's share.

The kit's KLayout deck counts 15 violations on the routed block, all of them rules on a whole chip's density (Metal1 to TopMetal2, Activ and GatPoly) and on the coverage of 800 µm windows. The flow's metal fill did not clear them. They are counted apart and left to the fill of the chip.

In Icarus, inputs that start at their levels at time zero give no edge to the asynchronous resets, so the flip-flops stayed unknown. The testbench starts its inputs unknown, as at power-up, and then drives `rst_n` low. Icarus 13 also reports a known concatenation as unknown in `$isunknown`, so the testbench reads unknown outputs by reduction.
