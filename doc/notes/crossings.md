# Crossings of the specification's ranges

The five sign-off corners pair slow process with low supply and fast process with high supply. The specification's ranges allow the other pairings too, so each block's shortest bench and the code change bench `codestep` are run once at nine crossings of process, supply, temperature and passives. They are run outside CI by `make crossings`, whose configuration (`crossings/crossings.toml`) adds these corners to the filter's own.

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

The benches are `bias_op`, `dac_codes`, `gm_dc` and `ac`, with `gm`, `bias` and `dac` all as netlists extracted from their drawn cells. Every figure below is from one `make crossings` run on commit a02d50c, which took 19.9 minutes on four of eight shared cores (62 CPU-minutes).

| Crossing | Iref (nA) | branch ratio | start-up 10 µs / 1 ms (µs) | I1 code 0 / 15 (nA) | Gm code 8 (nS) | K0, K15 | loop headroom (mV) | smallest branch, code 0 (nA) | go (% of Gm) | fc8 (Hz) | DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowr | 26.2 | 0.935 | 26 / 643 | 4.66 / 59.7 | 511 | 0.106, 1.78 | 350 | 2.50 | 0.36 | 900 | -0.041 |
| ss_cold_highv | 21.4 | 0.940 | 27 / 513 | 3.72 / 47.6 | 407 | 0.112, 1.78 | 350 | 2.08 | 0.39 | 584 | -0.043 |
| ff_hot_lowv | 44.0 | 0.991 | 54 / 338 | 6.83 / 92.6 | 503 | 0.108, 1.67 | 171 | 4.20 | 0.32 | 900 | -0.016 |
| ff_hot_highr | 35.7 | 0.995 | 54 / 320 | 5.54 / 75.2 | 421 | 0.101, 1.68 | 144 | 3.20 | 0.39 | 616 | -0.016 |
| sf_hot | 34.7 | 0.974 | 36 / 394 | 5.58 / 73.7 | 382 | 0.126, 1.67 | 278 | 3.45 | 0.33 | 551 | -0.029 |
| sf_cold | 21.6 | 0.947 | 26 / 539 | 3.63 / 47.4 | 397 | 0.110, 1.78 | 350 | 2.15 | 0.29 | 572 | -0.032 |
| fs_hot | 43.6 | 0.982 | 46 / 425 | 6.97 / 92.7 | 533 | 0.114, 1.67 | 223 | 4.35 | 0.21 | 953 | -0.017 |
| fs_cold_lowv | 27.5 | 0.963 | 35 / 560 | 4.56 / 61.0 | 531 | 0.097, 1.80 | 350 | 2.42 | 0.16 | 942 | -0.017 |
| fs_cold | 27.6 | 0.967 | 35 / 457 | 4.51 / 60.7 | 512 | 0.098, 1.79 | 350 | 2.49 | 0.17 | 907 | -0.017 |

Every row of the configuration that these benches print holds at every crossing: the smallest branch is 2.08 nA (ss_cold_highv, at least 2), the loop headroom 144 mV (ff_hot_highr, at least 124), the output conductance 0.39% of Gm (at most 0.5%) and the start-up injector's residue 0.008 nA (at most 0.35).

Iref, the start-up times and the smallest drain voltage of the reference come from `bias_op`; I1 from `dac_codes`; Gm, K (Gm at code 0 and 15 over Gm at code 8), loop headroom, the smallest branch and go from `gm_dc`; the branch ratio (I(xpa)/I(xpb) of the beta multiplier), fc8 and the DC gain from `ac`. A loop headroom of 350 mV is the output held at `vcm`, which is then the lowest of the watched nodes.

## The ff, 1.08 V, 85 °C crossing

At ff_hot_highr (ff, 1.08 V, 85 °C, slow resistor) the cell used to miss two rows of its own. In the run of 39dac53 the loop's smallest drain voltage was 109 mV against the 124 mV of `loop_headroom`, and the smallest branch at code 0 was 1.63 nA against the 2 nA of `branch_floor`. Both came from the same place. The wcs resistor cuts the unit current to about 4.5 nA, and at this corner the long NMOS of M3 then needs only about 25 mV of gate voltage at code 0. The M5 follower lifts `d7p` by one VGS above that, and its sink (one unit on `vbn`) sat at 25 mV of drain voltage, out of saturation, so M5 carried 1.63 nA instead of a unit, and `d7p` sat at 109 mV.

The M5 sinks now take two units and M5 is twice as wide, so its VGS is what it was at one unit in saturation. At 25 mV the sink still gives about 0.7 of its saturated current, which is now 3.2 nA, and the larger current lifts `d7p` to 144 mV. Doubling the sink alone did the same for this crossing, but the higher `d7p` left the M7 stack too little drain voltage at ss_hot, where K at code 8 fell from 0.97 to 0.76. A sink of 1.5 units with the old M5 still took K to 0.89 at ss_hot and the code-0 branch at ss_cold to 1.97 nA.

The stronger M5 moved the poles of the M7 diode loop, and the differential step of `gm_step` at code 15 overshot by 26% at ff_cold. The bypass capacitors across the M5 followers (`xcdp`, `xcdn`) are now 28 µm square instead of 20 µm, and the extracted cell overshoots by 17.0% at ff_cold (`signoff run signoff/gm.toml` of 1139797). That case sets `gm_stability`: the differential step at code 15, where the loop runs at its largest current, at the fast cold corner. The common-mode step stays under 8%. In the packed layout the wiring no longer adds the tens of femtofarads across the followers that the first drawing gave by accident, so the bypass capacitors now carry that margin by themselves.

The tails went up from 10.25 to 10.75 units, because with the changes for matching the code-0 output branch at sf_cold (sf, 1.08 V, -40 °C) came to 1.98 nA. It is now 2.15 nA.

Output conductance at ff_hot_highr is 0.38% of Gm, inside its 0.5% row.

## What holds

The reference starts and settles in every crossing, and the ratio of its two branch currents stays between 0.935 and 0.996, so no operating point landed in a false state. In this run the `.op` of `ac` and of `codestep` converged by gmin stepping at every crossing (their logs), so the 8 ms power-up fallback was not needed; at ss_cold_highv that is owed to the rppd string sitting over its `vdd` well (see the design review).

The highest code-8 cutoff is at fs_hot, 953 Hz in that run, which is 1.289 times the cutoff at tt (739.2 Hz, from `signoff run signoff/mahogany.toml -j 4` of the same commit), 1.1% inside the +30% bound. It is set by the same things as at ff_hot: the bcs resistor (about -10% R) raises the unit current and every Gm with it, and the bcs MIM (about -10% C) lowers every capacitance, while the fast NMOS leaves the loop's K nearly where it is at tt. The slow PMOS of fs does not move Gm, because Gm is tied to the reference resistor through the input pair's own slope factor. The lowest is sf_hot at 0.746 times tt.

The replica sink is worth a warning here. Built as a stack of w=2u devices, it ran 11% above a unit at ss and took the code-8 cutoff at ss_cold_lowr to 1.32 times tt on the schematic, while every sign-off corner still passed. Any later recentring of the capacitors, the degeneration or the replica must be checked at fs_hot and ss_cold_lowr again.

## Code changes

The bench `codestep` lets the code fall from 8 to 0 at 1 ms while the filter runs, through the MSB pin alone, with a 1 µs edge for the row `code_change` and a 10 µs edge for `code_change_slow_edge`. At 12 ms every pin rises (0 to 15) and at 16 ms every pin falls (15 to 0), both with 1 µs edges. All pins are driven through 1 kΩ. The deck adds no time points of its own, so ngspice crosses the switching with whatever steps it chooses, as it would in an integrator's deck or under the tuning logic.

### The stop

A plain deck with the code sequence 8, 0, 15 (1 µs edges, the MSB falling at 5 ms and every pin rising at 15 ms, schematic cells) used to stop with "Timestep too small" at 10 of the 15 corners we tried (the five sign-off corners, the nine crossings above and ff, 1.08 V, -40 °C). Among them were ss_cold at 5.0009 ms and ff_hot at 15.0008 ms. The inverter drivers of cdd6b1b stopped at 4 of the 15, all on the all-pin change.

To see which device goes first we compiled the kit's PSP103 source, outside the project, with a print of every instance's terminal voltages on each Newton iteration inside a time window, and rebuilt the node voltages of every iterate. At ss_cold the step of about 0.3 µs across the MSB switching went like this. In its third iteration the middle node `upper` of bit 3's trigger went to 8.7 V. In the next ones `lower` and `lift` of the trigger and the gate-stage nodes `on_feed` and `off_feed` went to tens of volts and then to 174 V, the switch gates took the tail of bit 3 and then `vb1` to -108 V, and from there the transconductors' high-impedance nodes reached 1e7 to 1e8 V, where the PSP junction model returns NaN. ngspice loads its OSDI devices from the last Newton iterate, also when it retries a rejected step with a shorter one, so after the first NaN every retry failed until the step was too small. The node named in the message is only the first node of the matrix (`xbias.r1`, `r9` or `rs`). The `rppd` string plays no part.

Every node that started a divergence sat between a saturated device and a device in weak inversion or an open switch. These were the middles of the input stacks (`upper` against `Xdrop`, `lower` against the `lift` chain), the node between each 0.15/20 µm source and its switch (`lift`, `buffer_feed`, `on_feed`, `off_feed`) and the switch gates, which had a few femtofarads. Such a node has almost no conductance in the linearised circuit, so one Newton step puts it wherever the current mismatch sends it, and the kit's PSP has no voltage limiting to bring it back. With the inverter drivers the switch gates crossed the rail within one step at the all-pin change and dragged the tails and `vb1` along.

### Fix

`dac_driver` keeps its six-transistor trigger and loses every node that is fed from a current source. Devices not listed are unchanged.

| Device | Before | Now |
|---|---|---|
| `Xlift` | PMOS 0.15/0.13 µm from `lift` to `lower`, gate `high`, fed by `Xlift_source` (PMOS 0.15/20 µm, gate on `vss`) | NMOS 0.15/20 µm from `vdd` to `lower`, gate `low` |
| `Xbuffer_p` | PMOS 0.15/0.13 µm fed by `Xbuffer_source` (0.15/20 µm) | PMOS 0.15/20 µm from `vdd` |
| `Xon_p`, `Xoff_p` | PMOS 0.15/0.13 µm fed by `Xon_source`, `Xoff_source` (0.15/20 µm) | PMOS 0.15/2 µm from `vdd` |
| `Xupper_cap`, `Xlower_cap` | none | `cap_cmim` 5 by 5 µm (38 fF) from `upper` and `lower` to `vss` |
| `Xon_cap`, `Xoff_cap` | none | `cap_cmim` 5 by 5 µm from `on` and `off` to `vss` |

`Xlift_source`, `Xbuffer_source`, `Xon_source` and `Xoff_source` are gone. The capacitors on the stack middles keep each Newton step there to a fraction of a volt. The capacitors on the switch gates make the falling gate follow the one-unit sink at 0.03 to 0.1 V/µs, so the bit's current moves over some microseconds and `vb1` never sees a step. The rising gate is up within a microsecond, well before the other one falls, so the tail keeps its path. The pull-ups are 2 µm long rather than 20 µm because the gate capacitance of a 20 µm device kicked `off` 0.3 V above `vdd` when `high` rose.

Each capacitor has its top plate on `vss`. The kit's `cap_cmim` puts a 55 mΩ resistor in series with its top plate, and with that resistor on `upper` and `lower`, nodes with almost no conductance at DC, the `.op` at ss_cold failed gmin and source stepping and fell back to the 8 ms transient, and `codestep` took 557 s there instead of 164 s.

Two other attempts on the way are worth knowing. A keeper trigger (an inverter whose output is held by weak devices gated by the buffer) oscillated between its two states within one Newton step at ff_cold and stopped there. Moving the 0.15/20 µm sources to the gate side of their switches, without the gate capacitors, slowed the fall through the source's own channel capacitance, but that capacitance is gone once the source turns off, and the gate then overshot below ground at six corners 7 to 20 µs after the edge.

With a 200 µs ramp in a deck of the reference and the DAC, the trigger switches at these pin voltages.

| Corner | rising pin, before / now (V) | falling pin, before / now (V) |
|---|---|---|
| tt | 0.68 / 0.70 | 0.41 / 0.40 |
| ss_cold | 0.65 / 0.66 | 0.35 / 0.34 |
| ss_hot | 0.62 / 0.63 | 0.36 / 0.34 |
| ff_cold | 0.74 / 0.76 | 0.47 / 0.46 |
| ff_hot | 0.75 / 0.74 | 0.47 / 0.47 |

In the same deck with 1 µs edges, the tail of bit 3 stays within 46 mV below and 90 mV above its static voltage at every corner (before, 49 mV and 99 mV), and the falling gate is halfway down 5 µs after the edge at ff_hot, 9 µs at tt and 21 µs at ss_cold. The DAC's currents do not move. `signoff sim signoff/mahogany.toml dac_codes bias_op ac power --corner tt --schematic` gives I1 within 0.003% at every code, the same `bias_op` figures, fc8 712.77 Hz against 712.74 Hz and 2.4123 µW against 2.4151 µW. The 2.4 nA less is the gate leakage of the removed sources.

`crowbar_ua` is now 1.4 to 5.3 µA, against 0.3 to 1.3 µA before. Most of the peak is the 2 µm pull-up charging its gate's 40 fF in some tens of nanoseconds, which costs about 50 fC. The input stacks are as they were.

Slow edges on all four pins at once are not covered. With 10 µs edges on every pin the deck still stops at tt, 5 µs into the rising edge, when the four triggers flip within one step of about 2 µs, and so do the inverter drivers of cdd6b1b with an ideal 10 MΩ and 0.5 pF on each gate. A further 0.5 pF on `low` and `high` of the trigger got 14 of the 15 corners through. The bench therefore moves all pins with 1 µs edges and takes the slow edge on the MSB only.

### Results

The figures below are from `signoff run signoff/mahogany.toml -j 4` at the five sign-off corners and from `make crossings` at the nine crossings, both on commit a02d50c with `gm`, `bias` and `dac` extracted. Both rows are met everywhere, 0.33 mV at worst (ff_hot_highr) against 2 mV. The glitch and the settling are those of the 8 to 0 change, the all-pin columns give the largest excursion from the value just before the next change, and the crowbar is that of the 1 µs MSB edge.

| Corner | 8 to 0, 1 µs (mV) | 8 to 0, 10 µs (mV) | settle, 1 µs (ms) | 0 to 15 (mV) | 15 to 0 (mV) | crowbar (µA) |
|---|---|---|---|---|---|---|
| tt | 0.053 | 0.053 | 1.29 | 0.57 | 0.05 | 2.9 |
| ss_cold | 0.032 | 0.032 | 3.99 | 0.60 | 0.05 | 2.3 |
| ss_hot | 0.028 | 0.028 | 3.81 | 1.20 | 0.05 | 1.5 |
| ff_cold | 0.116 | 0.116 | 3.64 | 0.44 | 0.11 | 5.1 |
| ff_hot | 0.268 | 0.268 | 3.66 | 0.35 | 0.29 | 3.4 |
| ss_cold_lowr | 0.043 | 0.043 | 2.75 | 1.40 | 0.08 | 2.2 |
| ss_cold_highv | 0.038 | 0.038 | 5.33 | 0.60 | 0.05 | 4.2 |
| ff_hot_lowv | 0.268 | 0.268 | 3.84 | 0.33 | 0.28 | 2.1 |
| ff_hot_highr | 0.329 | 0.329 | 7.27 | 0.35 | 0.29 | 2.2 |
| sf_hot | 0.127 | 0.127 | 3.85 | 1.97 | 0.13 | 2.0 |
| sf_cold | 0.053 | 0.053 | 3.06 | 1.51 | 0.04 | 3.0 |
| fs_hot | 0.064 | 0.064 | 0.08 | 0.29 | 0.06 | 1.6 |
| fs_cold_lowv | 0.042 | 0.042 | 1.23 | 0.37 | 0.03 | 2.5 |
| fs_cold | 0.039 | 0.039 | 0.45 | 0.42 | 0.04 | 4.4 |

The rising all-pin change moves the output by up to 1.97 mV (sf_hot), more than the 8 to 0 change, and no row reads it. It stays under the 2 mV of the code-change rows at every corner of this run, with little room at sf_hot. The settling time runs from the edge until the output stays within 1% of its shift or 10 µV, whichever is larger. Where the shift is only some tens of microvolts (fs_hot, fs_cold), the output is inside that band within a fraction of a millisecond and the settling reads short.

In the runs of c00758e, both runs of the bench together took 123 s at tt, 164 s at ss_cold, 133 s at ss_hot, 166 s at ff_cold and 141 s at ff_hot, one `ngspice` at a time on a shared machine. On the schematic cells, the plain deck of the stop and the bench with both edges ran through at all fifteen corners named above.
