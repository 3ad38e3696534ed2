# Bench run times

## With the extracted gm

The times below are from `signoff run signoff/mahogany.toml -j 7` of commit f2037d2, with the four transconductors as the netlist extracted from the drawn cell and `bias` and `dac` as schematics. Seven runs shared the eight cores, so each time is wall-clock under load, read from the creation and last change of each run's log. The whole run took 13.5 minutes (69 CPU-minutes), of which the rows took 8 minutes and the two planted faults 5.5 minutes; `signoff run signoff/gm.toml -j 7` of the same commit took 1.1 minutes.

| Bench | Analysis | Runs | Longest run (s) | Sum of runs (s) |
|---|---|---|---|---|
| ac | `.op`, `.ac` at code 8 | 5 corners | 12 | 47 |
| ac, mismatch | | 20 samples at tt | 16 | 213 |
| codes | `.op`, `.ac` at 16 codes | 5 | 172 (ff_cold) | 755 |
| drift | `.op`, `.ac` at six temperatures | 5 | 60 | 268 |
| thd | transient from `.op`, 12 ms at 10 µs | 5 | 36 | 144 |
| thd, mismatch | | 10 samples at tt | 22 | 211 |
| noise | `.noise`, 5 to 500 Hz | 5 | 9 | 40 |
| power | transient from power-up, 10 ms | 1 | 43 | 43 |
| function | transient from power-up, 15 ms | 5 | 88 | 391 |
| startup | two transients from power-up, 10 ms each | 5 | 86 | 356 |
| cmstep | two transients from `.op`, 4 ms each | 5 | 87 | 373 |
| offset | `.op` | 5 | 7 | 34 |
| offset, mismatch | | 20 samples at tt | 8 | 127 |
| codestep | two transients, 25 ms each | 2 at tt | 39 | 55 |
| gm_dc | `.op` and DC sweeps of one cell | 5 | 49 | 163 |
| bias_op | `.op` and two supply ramps | 5 | 4 | 15 |

## The overdrive bench

`overdrive` runs two transients of 50 ms from the operating point, one with the 1 Vpp burst and one without, which serves as the reference for the recovery. It was timed with `signoff sim signoff/mahogany.toml overdrive --corner CORNER -j 1`, one corner at a time beside one other `ngspice` run. A run took 157 s at tt, 155 s at ss_cold, 109 s at ss_hot, 156 s at ff_cold and 143 s at ff_hot. At tt the transient with the burst took 91 s and the reference 61 s. The record cannot be much shorter, because the common mode is read over the last period and that period must start after the 3 ms that the recovery row allows.

## The model bench

`model` simulates one extracted `gm` at the 16 codes (two decks), the capacitors and the filter at code 8, then fits and solves the model. In `signoff run signoff/mahogany.toml -j 7` of commit c051225 its five runs took 2.0 to 2.5 minutes each under load (from the creation of each run's header to the last change of its log), and the planted fault `c2_halves_grounded` reruns it at every corner. The whole run, with the overdrive bench and three faults, took 15.1 minutes on seven cores (79 CPU-minutes), and `signoff run signoff/gm.toml -j 7` of commit 7459282 less than a minute.

## The solver's abstol

The first whole run with the extracted cell (commit 81388c5) took 34 minutes on seven cores and 195 CPU-minutes, against 1,750 s of run time for the schematic. Single transients had grown ten to twenty times: `cmstep` took up to 908 s, `startup` up to 1,059 s. One millisecond of the `cmstep` deck at tt, run outside `signoff` two or three at a time, took 155 s with the configuration's abstol of 10 fA (713 time points), 87 s at 10 fA with the wiring capacitances left out, 14 s with 0.1 pA and 10 s with 1 pA, while the schematic netlist took 10 s at 10 fA (514 time points). Each extracted cell adds about 590 wiring capacitances, many of a few attofarads.

At 1 pA the figures of `cmstep` (ss_cold), `thd` (tt), `startup` (ff_cold) and `gm_step` (ff_cold) agreed with those at 10 fA within 0.3%, apart from the tracking error of `cmstep` (0.147% against 0.142%, with a row of 10%), but in the whole run the 1 ms supply ramp of `startup` at ss_cold stopped with "Timestep too small" on `xbias.r1`, 0.52 ms into the ramp. With 0.1 pA it runs (3.19 ms, as at 10 fA), and so both configurations use 0.1 pA. The output conductance in `gm_dc` was first read from two operating points with a 0.1 pA test current at an abstol of 0.1 fA. On the extracted cell at ss_cold that operating point failed, so it is now read from a 1 mHz AC current at the ordinary operating point.

## Present times

With the three cells drawn, these are the whole runs of commit a02d50c (7822df4 for `gm.toml`, whose cell is the same), each on eight cores shared with other work. Wall and CPU times are from `/usr/bin/time` around each command, and the CPU time counts every `ngspice` and tool that the run started.

| Run | Wall time | CPU time |
|---|---|---|
| `signoff run signoff/mahogany.toml -j 4` (36 rows, four faults) | 112.5 min | 343 CPU-minutes |
| `signoff run signoff/gm.toml -j 2` (two faults, each rerunning `gm_step` at five corners) | 21.9 min | 28.4 CPU-minutes |
| `signoff run signoff/bias.toml -j 2` | 1.4 min | 2.7 CPU-minutes |
| `signoff run signoff/dac.toml -j 2` | 1.7 min | 3.1 CPU-minutes |
| `make crossings` (-j 4, nine crossings) | 19.9 min | 62 CPU-minutes |

In the filter run the spec check took 70.5 minutes and the faults 42 minutes. Summed over the run folders (from the first to the last file written in each), the benches of the spec check took 277 minutes under that load: `model` 57, `codes` 46, `overdrive` 35, `function` 20, `cmstep` 19, `startup` 16, `codestep` 15 (ten runs), `thd` 14 (fifteen runs with the mismatch samples), `drift` 13, `ac` 13 (twenty-five runs), `supplykick` 10, `gm_dc` 7, `offset` 6, and `bias_op`, `power` and `noise` 2 each. The faults took 76 minutes for `c2_halves_grounded` (the model at five corners), 55 for `dac_code_pins_swapped` (the 16 operating points of `codes` at five corners), 15 for `gm_cmfb_caps_missing` and 4 for `gm3_outputs_crossed`.

`dac_code_pins_swapped` now fails the row `dac_order` on the DAC's own bench `dac_codes`, a few seconds a corner, which saves about 50 of those minutes. Even so, CI comes to about 300 CPU-minutes on these figures, against the 200 that it must stay under, so the pending list carries it. The largest shares are the per-code operating points of `codes` and of the model's cell decks, each solved from scratch after `reset`, and the two 50 ms transients of `overdrive`.

`gm_step` runs a third transient per code, 0.3 ms of the `vb2` step at 0.1 µs steps, and it takes about 90 s a corner on the extracted cell. `supplykick` takes about two minutes a corner (1.6 ms of trapezoidal steps of 0.5 µs). `codestep` runs the three code changes in one 20 ms transient. `.ci/run` prints its own CPU time at the end.

## With the schematic

Before the cell was drawn, each bench was run once at tt with `signoff sim signoff/mahogany.toml BENCH --corner tt --samples 0`, eight such runs sharing the cores: `ac` 18 s, `codes` 106 s, `drift` 54 s, `thd` 46 s, `noise` 19 s, `power` 57 s, `function` 67 s, `startup` 79 s, `cmstep` 76 s, `offset` 5 s, the block benches 3 to 7 s; all 68 runs of a whole sweep took 1,750 s of run time.
