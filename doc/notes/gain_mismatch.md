# DC gain over mismatch

The specification holds the DC gain at code 8 within 0 ±1 dB as mean ± 3 sigma over mismatch (20 samples at tt). Because the DC gain is G1/G4, it rests on how well two separate cells match, and the first mismatch run showed a sigma of 3.19 dB. On the extracted `gm` of 81388c5 the row's own draw gives -1.23 dB at mean - 3 sigma (sigma 0.35 dB), so the row is missed and listed in `signoff/pending`. Attempt 6 below seemed to pass at -0.75 dB, but further draws show that its 0.24 dB was a favourable draw of 20 samples (see "Sigma over several draws").

## Attempts

| # | Commit | Change | Sigma of DC gain | Mean ± 3 sigma |
|---|---|---|---|---|
| 0 | | first filter, degeneration gate on `vcm` | 3.19 dB | ±9.6 dB |
| 1 | | degeneration gate from a replica of the input device | 1.07 dB | ±3.3 dB |
| 2 | 3349672 | M7 sink reference enlarged (w=0.5u l=10u to w=2u l=40u, sinks to w=8u l=40u) | 0.42 dB | -1.38 dB |
| 3 | | M2/M3 lower devices, M6/M7 and the I1/I2 copies at four times the area | 0.39 dB | -1.30 dB |
| 4 | c362b7e | M7 at I2/4 as four followers in series, sinks 1:1 with their reference at 80 µm², M2/M3 lower devices at 153 µm² | 0.29 dB | -0.90 dB |
| 5 | 5d51e48 | M7 sinks and their reference lengthened to 320 µm² (w=4u l=80u) | 0.22 dB | -0.70 dB |
| 6 | ec0a45e | the same at 180 µm² (w=3u l=60u) | 0.24 dB | -0.75 dB |

Each figure is from `signoff sim signoff/mahogany.toml ac --corner tt` with its 20 mismatch samples of the default draw, on the schematic. Attempt 3 bought little and broke other things (K(0) fell to 0.04, the loop's smallest VDS at ff_hot fell to 94 mV and the common-mode step at ss_cold overshot by 29%), so it was reverted. Attempt 5 made the `vn2` line oscillate at ss_hot (see below), so attempt 6 stands.

The first cause was the input degeneration. Its gate sat on `vcm`, so its conductance, and Gm with it, changed exponentially with the input common mode relative to `vcm`. A scaled copy of the input device now hangs from the degeneration midpoint and biases the gate at the input common mode. The second cause was the M7 sink line, because M6 carries I1 + I2 less the M7 sink and any error between the I2 copy and the sink goes straight into K.

## Sigma over several draws

Twenty samples estimate sigma to about ±16%, and mean - 3 sigma to about ±0.15 dB at this sigma. With the design of 81388c5, `signoff sim signoff/mahogany.toml offset ac --corner tt --seed N`, with and without `--schematic`, gave:

| Netlist of gm | Draw | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) | Mean + 3 sigma (dB) |
|---|---|---|---|---|---|
| extracted | default (the row's, from `signoff run`) | -0.19 | 0.35 | -1.23 | 0.85 |
| extracted | seed 1 | 0.06 | 0.28 | -0.77 | 0.88 |
| extracted | seed 2 | 0.10 | 0.35 | -0.94 | 1.14 |
| schematic | seed 1 | -0.07 | 0.38 | -1.19 | 1.06 |
| schematic | seed 2 | 0.13 | 0.41 | -1.09 | 1.35 |

Pooled, the 60 extracted samples give a sigma of 0.34 dB and the 40 schematic ones 0.40 dB, so the sigma of the present design is about 0.35 dB and the drawn cell matches no worse than its schematic. That is also what the budget below adds up to (0.33 dB). For mean ± 3 sigma to stay inside ±1 dB on any draw with some margin, sigma has to come down to about 0.25 dB, a cut of the cell's Gm sigma from about 2.7% to about 1.9%. By the budget, the replica pair at four times the area (about 1.9% less in quadrature) together with the I1 copies at four times the area would do it; both change the operating point and the drawn cell, and are the next attempt. The other draws are for this analysis only; the row is judged on its default draw.

## Matching budget of one cell

The table gives each group's share of the sigma of one cell's Gm at code 8. The threshold sigma follows Pelgrom (3.9 mV·µm for NMOS and 2.2 mV·µm for PMOS over the square root of the gate area), and the sensitivity comes from weak-inversion relations with nVT of about 35 mV and 1+D of about 1.9. Errors common to both sides of a cell count once, and errors of one side count at 1/√2 because Gm is the average of the two sides. The "halving" columns give what four times the area of the group costs per cell, with its gate capacitance at the oxide capacitance of 15.4 fF/µm² (tox 2.24 nm), which is an upper bound in weak inversion.

| Group | Gate area a device (µm²) | Sigma of VT (mV) | How it reaches Gm | Share of Gm sigma | Added area to halve (µm²) | Added gate capacitance (pF) |
|---|---|---|---|---|---|---|
| xrepsink | 10 | 1.23 | replica current, so degeneration conductance (3.5%), times D/(1+D) | 1.6% | 30 | 0.5 |
| xrep | 12 | 0.64 | degeneration gate (1.8%), times D/(1+D) | 0.86% | 36 | 0.6 |
| M2/M3 lower devices | 153 | 0.32 | K, one device each of four | 0.87% | 1840 | 28, on g2p and g3p |
| M6, M7 (four in series) | 40, 4 × 40 | 0.35, 0.17 | K | 0.79% | 1200 | 18 |
| I1 copies xi1p/n | 40 | 0.35 | K through I1 | 0.71% | 240 | 3.7, on `vb1` in every cell |
| sink reference xrdb, I2/4 line xr2a-d | 180, 4 × 40 | 0.29, 0.17 | K, common to both sides, 1.25 times | 1.0%, 0.63% | 1020 | 16 |
| M7 sinks xs7pb/nb | 180 | 0.29 | K, 1.25 times | 0.72% | 1080 | 17, on `vn2` |
| tails | 90 + 12.5 | 0.23, 0.62 | Ib, times 1/(1+D) | 0.23% | 615 | 9.5 |
| degeneration halves | 90 | 0.23 | series conductance, times D/(1+D) | 0.22% | 540 | 8.3 |
| I2 copies (four in series) | 4 × 40 | 0.17 | M6 current at a quarter of its weight | 0.09% | | |
| input pair, followers M4/M5, their sinks, CMFB | | | offset, or inside a loop | about 0 | | |

The sum is 2.7% for one cell, or 0.33 dB for G1/G4, against 0.24 dB measured at ec0a45e. The budget overstates every term a little because the devices near moderate inversion have less gm per current than the weak-inversion value. The ranking is what matters: the replica pair carries half the variance and costs almost nothing to halve, while every loop device costs tens of picofarads on a node inside a diode loop or on a line shared by four cells.

An M7 sink's error counts 1.25 times because it is also the M7 current itself, while only a quarter of its weight lands in M6. With M7 at I2/4, the error between the I2/4 copy and the sink is four times smaller against I1 than with full copies, which is most of what attempt 4 gained.

## Replica at four times the area

We tried the replica pair at four times the area on `gm_dc` without adopting it (cell of 5d51e48 with the change, tt, ss_cold and ff_hot):

| Replica pair | Gm at code 8, tt (nS) | Gm at code 8, ss_cold (nS) | Smallest branch at code 0, ss_cold (nA) |
|---|---|---|---|
| as now (w=1.2u and w=1u, l=10u) | 455 | 419 | 2.04 |
| 2 × 2 arrays of the present devices | 434 | 397 | 1.18 (half a unit a string) |
| four in series of w=4.8u and w=4u, l=10u | 538 | 537 | 1.94 |
| the same with degeneration halves at w=6u | 443 | 458 | 1.94 |

The 2 × 2 array keeps Gm but splits the replica current into two strings of half a unit, which break the branch floor. The wide series stack keeps W/L but moves the replica's VSG, so Gm rises by 18% at tt and by 28% at ss_cold, and its spread over corners reverses sign. Recentring the degeneration (w=6u) brings tt back, but ss_cold then sits 3% above tt, and the code-0 branch at ss_cold falls under the floor. The series stack needs its own recentring of the degeneration, the capacitors and the tail before it can replace the present pair, and it would take the DC gain sigma to about 0.19 dB by the budget.

## Offset and THD over mismatch

The THD over 10 mismatch samples follows the output offset of the same sample. At c362b7e, offset sigma was 7.2 mV and the worst sample (11.3 mV of offset) gave -39.9 dB, which missed the row `thd_mismatch`. Lengthening the M7 sinks and their reference brought offset sigma to 6.0 mV and the worst THD sample to -41.7 dB at 5d51e48, and the worst THD sample to -41.2 dB at ec0a45e, against -40.8 dB at 3349672. The figures are from `signoff sim` of `thd` and `offset` at tt with their samples. On the extracted `gm` of 81388c5 (`signoff run`, default draw) offset sigma is 6.37 mV, and sample 5, with -11.5 mV of offset, gives -39.77 dB, which misses `thd_mismatch` by 0.23 dB; the other nine samples lie between -50.2 and -43.1 dB, in the order of their offsets. The row is listed in `signoff/pending`, and the offset stretch row (5 mV) is still missed. The offset has the same roots as the DC gain spread (the M7 sink line and the I1 copies within one cell), so the next attempt on the DC gain is also one on THD.

Two-series copies of I1 (w=8u l=10u) in the cells cut offset sigma to 4.95 mV, but their body effect took K(8) to 0.91 to 0.94. With the DAC's I1 diode built the same way, K(8) came back to 0.98 to 0.99, offset sigma was 5.36 mV, and the DC gain sigma rose to 0.38 dB on that draw, so the change was dropped. The 20 samples of a row change whenever devices are added or split, because the draws are assigned to a different set of instances, and with them the row's figure moves by up to about 0.15 dB (see "Sigma over several draws").

## Slow oscillation of the sink line

With the M7 sinks and their reference at w=4u l=80u (5d51e48), the `cmstep` bench at ss_hot still passed its rows (13.9% overshoot, 7.6% tracking error), because it stops at 4 ms. The same deck run for 12 ms showed `vn2` in gm1 swinging by ±5 mV with a period of about 5 ms and a growing amplitude at code 0, and 38% overshoot at code 15. At w=2.83u l=56.6u and at w=3u l=60u the 12 ms run settles to 0.35% and stays there, and so does the cell of c362b7e (sinks at w=2u l=40u). We have not isolated the loop yet. The period points at the common-mode loops of the filter rather than the sink line's own diode loop, which sits near tens of kilohertz. Until it is understood, any change of the devices on `vn2` should be checked with a 12 ms run of `cmstep` at ss_hot.

At w=2.83u l=56.6u the `.op` of `cmstep` at ss_cold failed gmin and source stepping and fell back to a transient operating point, and the transient then started 100 mV away from its final common mode, which printed 990% overshoot. The present size converges at every corner.
