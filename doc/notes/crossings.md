# Crossings of the specification's ranges

The five sign-off corners pair slow process with low supply and fast process with high supply. The specification's ranges allow the other pairings too, so each block's shortest bench is run once at nine crossings of process, supply, temperature and passives. They are run outside CI by `make crossings`, whose configuration (`crossings/crossings.toml`) adds these corners to the filter's own.

| Crossing | Process | VDD (V) | Temp (°C) | res, cap | Stresses |
|---|---|---|---|---|---|
| ss_cold_lowr | ss | 1.08 | -40 | bcs | top headroom at the largest current |
| ss_cold_highv | ss | 1.32 | -40 | wcs | convergence of `.op`, start-up |
| ff_hot_lowv | ff | 1.08 | 85 | bcs | bottom headroom and leakage at low supply |
| ff_hot_highr | ff | 1.08 | 85 | wcs | smallest currents with the most leakage |
| sf_hot, sf_cold | sf | 1.08 | 85, -40 | wcs | start-up against PMOS leakage, lowest cutoff |
| fs_hot | fs | 1.08 | 85 | bcs | highest cutoff at code 8 |
| fs_cold_lowv | fs | 1.08 | -40 | bcs | convergence of `.op` and start-up |
| fs_cold | fs | 1.32 | -40 | bcs | translinear exponent |

## Results

The benches are `bias_op`, `dac_codes`, `gm_dc` and `ac`, with `gm` as its extracted layout and `bias` and `dac` as schematics. Every figure below is from one `make crossings` run on commit 39dac53, whose design files this note describes.

| Crossing | Iref (nA) | branch ratio | start-up 10 µs / 1 ms (µs) | I1 code 0 / 15 (nA) | Gm code 8 (nS) | K0, K15 | loop headroom (mV) | smallest branch, code 0 (nA) | go (% of Gm) | fc8 (Hz) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowr | 26.2 | 0.935 | 37 / 647 | 4.66 / 59.8 | 511 | 0.103, 1.79 | 350 | 2.33 | 0.35 | 1042 | -0.039 |
| ss_cold_highv | 21.4 | 0.940 | 48 / 523 | 3.73 / 47.7 | 410 | 0.109, 1.79 | 350 | 2.07 | 0.38 | 682 | -0.041 |
| ff_hot_lowv | 44.0 | 0.991 | 47 / 341 | 6.86 / 93.2 | 511 | 0.092, 1.68 | 131 | 2.19 | 0.38 | 1061 | -0.014 |
| ff_hot_highr | 35.8 | 0.996 | 48 / 323 | 5.57 / 75.7 | 425 | 0.083, 1.69 | **109** | **1.63** | 0.49 | 719 | -0.014 |
| sf_hot | 34.7 | 0.974 | 46 / 398 | 5.59 / 74.0 | 390 | 0.122, 1.68 | 264 | 2.58 | 0.32 | 658 | -0.027 |
| sf_cold | 21.6 | 0.947 | 43 / 543 | 3.64 / 47.6 | 391 | 0.108, 1.79 | 350 | 2.06 | 0.29 | 656 | -0.031 |
| fs_hot | 43.6 | 0.982 | 53 / 428 | 6.98 / 92.9 | 536 | 0.108, 1.69 | 189 | 2.80 | 0.21 | 1105 | -0.016 |
| fs_cold_lowv | 27.5 | 0.963 | 48 / 564 | 4.57 / 61.2 | 528 | 0.094, 1.81 | 350 | 2.29 | 0.16 | 1084 | -0.016 |
| fs_cold | 27.6 | 0.967 | 52 / 460 | 4.52 / 60.9 | 511 | 0.095, 1.81 | 350 | 2.35 | 0.17 | 1048 | -0.016 |

Bold figures miss a row of the project. Iref, the start-up times and the smallest drain voltage of the reference come from `bias_op`; I1 from `dac_codes`; Gm, K (Gm at code 0 and 15 over Gm at code 8), loop headroom, the smallest branch and go from `gm_dc`; the branch ratio (I(xpa)/I(xpb) of the beta multiplier), fc8 and the DC gain from `ac`. A loop headroom of 350 mV is the output held at `vcm`, which is then the lowest of the watched nodes. The run exits non-zero because of the two bold figures.

## What fails

At ff_hot_highr (ff, 1.08 V, 85 °C, slow resistor) the cell misses two rows of its own. The loop's smallest drain voltage is 109 mV against the 124 mV of `loop_headroom`, and the smallest branch at code 0 is 1.63 nA against the 2 nA of `branch_floor`. Both come from the same place. The wcs resistor cuts the unit current to about 4.5 nA, and at this corner the long NMOS of M3 then needs only about 25 mV of gate voltage at code 0 (`vds_follower_mv`, the lowest of the follower nodes, is 24.9 mV in this run). The M5 follower lifts `d7p` by one VGS above that, about 85 mV, and the follower's sink (one unit on `vbn`) sits at 25 mV of drain voltage, out of saturation, so M5 carries less than a unit. At ff_hot_lowv, the same process, supply and temperature with the bcs resistor, the same branch keeps 2.19 nA and 131 mV. The case is listed in `signoff/pending`. A longer or stacked M5 would lift `d7p`, but the sink's drain voltage is the gate of M3 itself, which only a narrower M3 can raise, and a narrower M3 pushes M2 back into moderate inversion and costs the floor at ss_cold.

Output conductance at ff_hot_highr is 0.49% of Gm, just inside its 0.5% row.

## What holds

The reference starts and settles in every crossing, and the ratio of its two branch currents stays between 0.935 and 0.996, so no operating point landed in a false state. In this run the `.op` of `ac` converged by gmin stepping at every crossing (its logs), so the 8 ms power-up fallback was not needed; at ss_cold_highv that is owed to the rppd string sitting over its `vdd` well (see the design review).

The highest code-8 cutoff is at fs_hot, 1105 Hz, which is 1.289 times the cutoff at tt (857 Hz, from the `signoff run` of the same commit), 0.9% inside the +30% bound; before the changes for the branch floor and matching it was 1.271 times tt. It is set by the same things as at ff_hot: the bcs resistor (about -10% R) raises the unit current and every Gm with it, and the bcs MIM (about -10% C) lowers every capacitance, while the fast NMOS leaves the loop's K nearly where it is at tt. The slow PMOS of fs does not move Gm, because Gm is tied to the reference resistor through the input pair's own slope factor.

Between the two runs tt rose from 836 to 857 Hz and fs_hot from 1062 to 1105 Hz. Which of the changes for the branch floor and matching moved the ratio has not been separated. The bound holds at every crossing of this run (the lowest is sf_cold at 0.765 times tt), and any later recentring of the capacitors or of the degeneration must be checked at fs_hot again.

## Code change with slow pin edges

The bench `codestep` changes the code from 8 to 0 while the filter runs, at tt, with 1 µs (row `code_change`) and 10 µs (row `code_change_slow_edge`) edges on the pins behind 1 kΩ. With 1 µs edges it runs at every sign-off corner (0.02 to 0.35 mV of glitch, from `signoff sim signoff/mahogany.toml startup codestep` at the five corners with the configuration committed beside this section). With 10 µs edges it stops at every corner with "Timestep too small" on `xbias.r1`, at 1.003 ms, 3 µs into the edge, when the pin passes the threshold of the DAC's first inverter. What was tried on the tt deck, each as a copy of the bench run outside the project:

| Change | Result |
|---|---|
| abstol 1 pA, 0.1 pA or 10 fA | stops at 1.003 ms |
| trtol 3, or trapezoidal integration, or rshunt of 10 TΩ on every node | stops at 1.003 ms |
| the rppd string as twelve ideal 176 kΩ resistors | stops at 1.003 ms, still on `xbias.r1` |
| the MIM's 55 mΩ series resistor at 0 or 1 Ω | stops at 1.003 ms |
| 20 fF on each driver output | stops at 1.003 ms |
| driver devices at l=1u instead of 0.13 µm | stops at 1.006 ms, the new switching instant |
| without the filter capacitors (earlier run) | runs |

So the stop is tied to the switching instant of the driver, not to the reference's resistors, although ngspice names a node of the string. The cause is not found yet, and the row stays in `signoff/pending`.
