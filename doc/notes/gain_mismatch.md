# DC gain over mismatch

The specification holds the DC gain at code 8 within 0 ±1 dB as mean ± 3 sigma over mismatch (20 samples at tt). Because the DC gain is G1/G4, it rests on how well two separate cells match, and the first mismatch run showed a sigma of 3.19 dB. With the replica pair and its sink at four times the area of a unit and the I1 copies at four times the area (attempt 9 below), the sigma pooled over three draws of 20 samples is 0.20 dB on the schematic and 0.25 dB on the extracted cell, and every one of the six draws holds the row with at least 0.14 dB to spare. Those draws were run with the output loads at eight times their area, which were later returned to their first size (see "Offset and THD over mismatch"), and on the capacitors of 0570ff8.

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
| 7 | b9da80f | replica as a series stack of two at w=2.4u, its sink as a series stack of two at w=2u, I1 copies and the DAC's I1 diode at w=8u l=20u, capacitors 2.75% larger | 0.26, 0.22 and 0.25 dB, pooled 0.245 dB | -0.79 dB |
| 8 | | the same stacks drawn as two-finger devices (ng=2) | not measured | |
| 9 | 0570ff8 | replica stack at w=2.4u, its sink as two parallel stacks of two unit devices, output loads at w=14u l=28u, tails at 10.75 units, capacitors recentred to 837 Hz | 0.196, 0.219 and 0.188 dB, pooled 0.201 dB | -0.61 dB |

Each figure is from `signoff sim signoff/mahogany.toml ac --corner tt` with its 20 mismatch samples, on the schematic. Attempts 0 to 6 used the default draw only. Attempts 7 and 9 give the default draw and seeds 1 and 2 (`--seed N`), and the last column is the default draw's. Attempt 3 bought little and broke other things (K(0) fell to 0.04, the loop's smallest VDS at ff_hot fell to 94 mV and the common-mode step at ss_cold overshot by 29%), so it was reverted. Attempt 5 made the `vn2` line oscillate at ss_hot (see below), so attempt 6 stands.

Attempt 7 reached the aimed sigma, but the w=2u devices of the replica sink carry more current than a w=1u unit, and more so at ss (narrow-width shift of the threshold). Gm at code 8 rose by 4% at tt and by 11% at ss_cold (`gm_dc`, schematic), so the corner spread of the cutoff closed up at the sign-off corners, while at the crossing ss_cold_lowr (ss, 1.08 V, -40 °C, bcs passives) the code-8 cutoff reached 1105 Hz, 1.32 times tt, beyond the +30% of the specification (`signoff sim crossings/crossings.toml gm_dc ac --schematic`). Attempt 8 kept the finger width of a unit, but the two-finger devices took Gm at tt 6% under the original cell, and the `.op` of `gm_dc` at ss_cold failed and ran for 14 minutes without finishing, so it was stopped. Attempt 9 builds the sink from four unit devices, so the replica carries exactly one unit at every corner, and Gm at code 8 is within 2% of the original cell at tt, ss_cold and ff_hot (445, 408 and 478 nS against 455, 418 and 489 nS, before the tails were raised).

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

With attempt 9 (0570ff8), the same three draws gave:

| Netlist of gm | Draw | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) | Mean + 3 sigma (dB) |
|---|---|---|---|---|---|
| extracted | default | 0.03 | 0.261 | -0.75 | 0.81 |
| extracted | seed 1 | -0.08 | 0.229 | -0.76 | 0.61 |
| extracted | seed 2 | 0.09 | 0.259 | -0.69 | 0.86 |
| schematic | default | -0.02 | 0.196 | -0.61 | 0.57 |
| schematic | seed 1 | -0.05 | 0.219 | -0.71 | 0.61 |
| schematic | seed 2 | -0.02 | 0.188 | -0.59 | 0.54 |

Pooled, the extracted samples give 0.250 dB and the schematic ones 0.201 dB. The extracted cell is now the worse of the two, which we have not traced. Its pieces draw their own mismatch, and the sink and loop groups are cut differently from the schematic's devices, so the two netlists do not sample the same variables. The rest of this section describes the design of 81388c5.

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

In attempt 9 the replica, its sink and the I1 copies have four times their area in this table, which halves those three shares and leaves about 2.1% for one cell, or 0.26 dB for G1/G4 by the budget, against the 0.20 to 0.25 dB measured. The sink reference and the loop devices are now the largest terms.

An M7 sink's error counts 1.25 times because it is also the M7 current itself, while only a quarter of its weight lands in M6. With M7 at I2/4, the error between the I2/4 copy and the sink is four times smaller against I1 than with full copies, which is most of what attempt 4 gained.

## Replica at four times the area

Before attempt 7, we tried the replica pair at four times the area on `gm_dc` without adopting it (cell of 5d51e48 with the change, tt, ss_cold and ff_hot):

| Replica pair | Gm at code 8, tt (nS) | Gm at code 8, ss_cold (nS) | Smallest branch at code 0, ss_cold (nA) |
|---|---|---|---|
| as now (w=1.2u and w=1u, l=10u) | 455 | 419 | 2.04 |
| 2 × 2 arrays of the present devices | 434 | 397 | 1.18 (half a unit a string) |
| four in series of w=4.8u and w=4u, l=10u | 538 | 537 | 1.94 |
| the same with degeneration halves at w=6u | 443 | 458 | 1.94 |

The 2 × 2 array keeps Gm but splits the replica current into two strings of half a unit, which break the branch floor. The wide series stack keeps W/L but moves the replica's VSG, so Gm rises by 18% at tt and by 28% at ss_cold, and its spread over corners reverses sign. Recentring the degeneration (w=6u) brings tt back, but ss_cold then sits 3% above tt, and the code-0 branch at ss_cold falls under the floor. The series stack needs its own recentring of the degeneration, the capacitors and the tail before it can replace the present pair, and it would take the DC gain sigma to about 0.19 dB by the budget. Attempt 9 avoids both problems. Only the PMOS replica is a wide series stack (two of w=2.4u, l=10u), which keeps Gm within 2%, and the sink is four unit devices, two in series in each of two parallel strings, so the branch carries a whole unit.

## Offset and THD over mismatch

The THD over 10 mismatch samples follows the output offset of the same sample. At 100 Hz the filter is close to DC, where gm4 has to return the current of gm1 at n1, so gm4(vout) = gm1(vin) + dI, with dI the sum of the output current offsets of gm1, gm2 and gm4. With two identical cells the cubic terms of gm1 and gm4 cancel, but an output current offset moves gm4 along its curve, and its cubic term then gives a second harmonic in proportion to the offset. A DC sweep of one cell at ss_cold and code 8 shows where the cubic term sits. The current into the M2 diodes is 4.6% under its small-signal slope at 50 mV, and the output current follows it to within 0.1%, so the compression is the degenerated input pair's and the translinear loop adds none. The input device and its degeneration both run in weak inversion, so the width of the degeneration moves Gm much more than it moves the shape.

That leaves the offset. Earlier changes to the M7 sink line brought the worst sample from -39.9 dB (c362b7e) to -41.2 dB (ec0a45e), and on the extracted cell of 81388c5 sample 5, with -11.5 mV of offset, gave -39.77 dB. The attempts since then, each from `signoff sim signoff/mahogany.toml thd offset --corner tt --schematic` with the default draw:

| # | Commit | Change | Worst THD of 10 samples | Offset sigma | Other effect |
|---|---|---|---|---|---|
| a | b9da80f | DC gain attempt 7 (replica pair and I1 copies at four times the area) | -39.57 dB | 5.88 mV | |
| b | | degeneration halves at w=6u instead of 9u | | | nominal THD at tt -47.4 dB instead of -49.8 dB, and 138 µVrms of noise against 110 µVrms |
| c | | degeneration halves at w=12u | | | nominal THD at ss_cold -42.5 dB, unchanged |
| d | | M2/M3 lower devices at w=4.4u, so less inverted at ss_cold | | | nominal THD at ss_cold -42.9 dB, unchanged, and at ff_hot Gm at code 0 fell from 49 to 28 nS with go at 0.65% |
| e | 36fe249 | output loads at four times the area (w=10u l=20u) | -41.74 dB | 5.21 mV | |
| f | | output loads at 16 times the area (w=20u l=40u) | -43.31 dB | 4.93 mV | `cmstep` at ss_cold overshot by 19.4%, against 20% |
| g | cf21383 | output loads at eight times the area (w=14u l=28u) | -42.71 dB | 5.03 mV | `cmstep` at ss_cold 10.7% |
| h | 0570ff8 | g with DC gain attempt 9 | -44.67 dB | 3.86 mV | |
| i | 5d89dc5 | output loads back at w=5u l=10u, with DC gain attempt 9 | -43.37 dB | 4.06 mV | |

Attempts b to d tried to raise the cell's own distortion margin and found none at this cost. The loads looked like the largest single source of output current offset, because a load's current error goes straight into the output, and at 50 µm² a load PMOS has about 0.9% of current sigma. At 16 times the area their gate capacitance on `cmg` slowed the CMFB loop. At eight times (l=28u) the `signoff run` of fbcce0e found the output common mode 70 mV under `vcm` at code 15 and ff_hot (`gm_dc`), because a long load needs a different VSG from the CMFB mirror's l=10u devices at the same W/L, and `overdrive_cm` failed with 16.8 mV at ff_hot. Loads of l=20u or two l=10u devices in series still left 22 to 32 mV there, against 8.7 mV for w=5u l=10u. With attempt 9 in place the original loads hold the row on the default draw (i), so they were kept, and the load attempts e to h are recorded for what they showed. The 20 samples of a row change whenever devices are added or split, because the draws are assigned to a different set of instances, so each of these figures also carries the spread of its draw.

Two-series copies of I1 (w=8u l=10u) were tried before attempt 7. They cut offset sigma to 4.95 mV, but their body effect took K(8) to 0.91 to 0.94, and with the DAC's I1 diode built the same way the DC gain sigma rose to 0.38 dB on that draw. Attempt 7 draws both the copies and the diode as single w=8u l=20u devices instead.

## Slow oscillation of the sink line

With the M7 sinks and their reference at w=4u l=80u (5d51e48), the `cmstep` bench at ss_hot still passed its rows (13.9% overshoot, 7.6% tracking error), because it stops at 4 ms. The same deck run for 12 ms showed `vn2` in gm1 swinging by ±5 mV with a period of about 5 ms and a growing amplitude at code 0, and 38% overshoot at code 15. At w=3u l=60u the 12 ms run settled, so that size was kept. The 5 ms period turned out to be an artefact of gear integration at 2 µs steps. Read with the trapezoidal rule at 0.5 µs steps, the sink line's own loop rang at 55 to 70 kHz with the w=3u l=60u sinks, and with w=4u l=80u it oscillated on the schematic (about 37 kHz at ss_hot). The note on loop stability gives the cause and the fix.

At w=2.83u l=56.6u the `.op` of `cmstep` at ss_cold failed gmin and source stepping and fell back to a transient operating point, and the transient then started 100 mV away from its final common mode, which printed 990% overshoot. The present size converges at every corner.
