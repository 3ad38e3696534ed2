# Drawing the bias cell

The `bias` cell is drawn by `layout/bias.py` with the row, routing and spine functions of the `gm` script. The 1:8 PMOS pair is a three by three array of units of eight fingers (w=1u l=10u), with the `xpa` unit in the middle and the eight `xpb` units around it, and dummies at both ends of each run of fingers. The three rows get one pitch, so the centroids of `xpa` and `xpb` coincide (both at x = 146.85 µm in the middle row). `xpb` keeps its own n-wells on `rs`, and `xpa` sits in a well on `vdd`. The NMOS mirror is one row of `xna` and `xnb` fingers in ABBA order with end dummies, and the cascodes, level shift, start-up devices and `xhold` fill two more rows.

The twelve `rppd` bars lie side by side at 1.5 µm pitch over one n-well on `vdd`, with a dummy bar above and below tied to `vdd` and an n-well tap along each end. They sit at the top of the cell, away from the pair, and the series joints alternate between the two ends in Metal1. The kit's `rppd` PCell draws its own EXTBlock, so the trap of Magic-written resistors does not apply here.

| Figure | Value |
|---|---|
| cell size | 344.2 × 62.9 µm (21,641 µm²) |
| extracted wiring capacitance | 1,392 fF |
| LU.b, farthest N+ from a substrate tie | 1.6 µm |
| wide-metal spacing violations, Metal1 to TopMetal2 | 0 |

The inner nets `rs`, `fold`, `mb`, `ma` and `start` are labelled, because the extracted netlist names a net only by its label. Benches on the extracted cell read branch currents from copies of `xpa`, `xpb`, `xnb` and `xinject` outside the cell (`benches/reference_replicas.sp`), whose terminals follow those nets through controlled sources.

## Start-up on the extracted cell

`bias_startup` ramps the supply from 0 V over 10 µs and over 1 ms and times, from the start of the ramp, the moment after which the diode currents behind `vbp` and `vbn` stay within 10% of their operating point. The row takes the worse ramp. From `signoff run signoff/bias.toml -j 2`:

| Corner | Iref (nA) | xpa/xpb | 10 µs ramp (ms) | 1 ms ramp (ms) |
|---|---|---|---|---|
| tt | 31.9 | 0.969 | 0.173 | 0.430 |
| ss_cold | 21.1 | 0.934 | 0.134 | 0.622 |
| ss_hot | 34.4 | 0.967 | 0.161 | 0.483 |
| ff_cold | 27.8 | 0.973 | 0.185 | 0.468 |
| ff_hot | 44.4 | 0.995 | 0.200 | 0.388 |

On the 1 ms ramp the reference follows the supply and settles as it passes about 0.67 V at ss_cold. At ss_cold the 10 µs ramp overshoots to three or four times the final current before it settles.

## Gate current into vbn at ff_hot

The first version of the bench held the drains of its loads at the rails (86 unit widths on each line). At ff_hot the NMOS load, with its drain at 1.32 V, put about 0.8 nA of gate current into `vbn`. `xsink` takes only 0.86 nA there, so `xlevel` was left with 90 pA and almost no source-gate voltage, `fold` fell to 4 mV above `mb`, and `xcasb` went into triode. The mirror drains then sat at 0.42 V (`mb`) and 0.84 V (`ma`), the branch ratio read 1.21, and the unit current rose 32% from 1.08 to 1.32 V of supply. The 1 ms ramp then settled only at 0.98 ms on the extracted cell and 0.99 ms on the schematic.

In the filter at ff_hot and code 8 the `vbn` devices of the `gm` cells have their drains at 0.03 to 0.37 V and the DAC units at about 1.0 V, and `fold` stays 62 mV above `mb`. The bench now holds its load drains where the filter has them (`vbp` loads at half the supply, 60 `vbn` units at a quarter and 26 at three quarters), which gives a branch ratio of 0.995 at ff_hot.

The hazard stays in the schematic. Under 1 nA more into `vbn` at ff_hot is enough to collapse the level shift, so the margin rests on how little gate current the filter's `vbn` devices draw. A larger `xsink` current, or an `xlevel` that needs more source-gate voltage at its current, would widen it. That change is not made here, because it moves every filter row.
