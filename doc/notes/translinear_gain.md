# Translinear gain of the transconductor

Each side of the `gm` cell passes its input current Ib ± i through a loop of four devices. The NMOS M2 carries Ib ± i, the PMOS follower M6 carries I1 from `vb1`, the PMOS M7 carries I2 from `vb2`, and the NMOS M3 sinks the output current. The loop sets VGS2 + VSG6 = VSG7 + VGS3, so in weak inversion the output is K·(Ib ± i) with K = (I1/I2)^(mp/mn). At code 8, I1 = I2 and M6 and M7 carry the same current, so K is 1 whatever the slope factors do.

What sets the cutoff is the small-signal gain of the loop, gm3/gm2, and not the ratio of DC currents. The two agree only while M2 and M3 stay in weak inversion. In this PDK they cannot stay there at every corner. A long NMOS at VGS = 0 still conducts tens of nanoamperes per square at ff_hot, and at code 0 the gate of M3 sits 70 to 100 mV below that of M2. The lower device of M2 and M3 is therefore narrow and long (W/L = 0.05), which keeps the gate of M3 at about 40 mV at ff_hot. At code 15, when M3 carries about 70 nA at tt, this device is in moderate inversion, and its gm grows more slowly than its current.

We chose the PMOS followers (W/L = 0.1) so that their own moderate inversion makes up for part of this loss. The DC exponent comes out above 1 at both ends, while the small-signal K lands close to its weak-inversion value at code 0 and about 8% low at code 15.

## Measured K

K(0) and K(15) below are the cell's Gm at that code divided by its Gm at code 8, from the block testbench `gm_dc` (outputs held at `vcm`, ±1 mV differential input), run with `signoff sim` at each corner on the cell as it now stands. K(8) is the DC output current of M3 divided by the current of M2 at code 8.

| Corner | Gm at code 8 (nS) | K(0) | K(8), DC | K(15) |
|---|---|---|---|---|
| tt | 450 | 0.085 | 0.978 | 1.68 |
| ff_cold | 477 | 0.085 | 0.999 | 1.72 |
| ss_hot | 409 | 0.088 | 0.959 | 1.64 |
| ff_hot | 495 | 0.069 | 0.974 | 1.63 |
| ss_cold | 402 | 0.083 | 0.973 | 1.72 |

The testbench makes the unit current PTAT and scales it with the `rppd` corner and temperature coefficient, so the Gm column already holds the resistor's share of the spread. K(8) lies between 0.96 and 1.00. The shortfall comes mostly from M7, whose drain sits only 0.1 to 0.2 V below its source, and from the different drain voltages of M2 and M3.

## What it means for the tuning span

All four cells share the code, so the cutoff follows Gm(code) of one cell. The capacitors were sized after K was known, for about 830 Hz at code 8 at tt, which puts the low end of the span just inside its row at ff_cold and leaves margin at the high end at ss_hot. The `codes` bench on the whole filter gives these end points:

| Corner | Code 0 (Hz) | Code 15 (Hz) | Required |
|---|---|---|---|
| tt | 68 | 1414 | |
| ff_cold | 83 | 1663 | code 0 at or below 100 Hz |
| ss_hot | 56 | 1171 | code 15 at or above 1 kHz |

Code 0 keeps 17% of margin at ff_cold and code 15 keeps 17% at ss_hot. K(15) is about 1.65 instead of the 1.8 that the architecture (section Budgets) assumes, because M3 is in moderate inversion at code 15, and it cannot be wider, because at ff_hot and code 0 its gate is already down to about 40 mV. Recentring the capacitors recovered the margin that this costs.

The W/L of M6 and M7 acts as a knob on the effective exponent, because it sets how far the followers are driven into moderate inversion. We ran two other sizes at tt on an earlier version of the cell, with everything else unchanged:

| M6, M7 | K(0) | K(15) | Code-0 output branch (nA) | Supply current at code 15 (nA) |
|---|---|---|---|---|
| w=1u l=20u | 0.051 | 1.86 | 1.17 | 475 |
| w=2u l=20u (chosen) | 0.088 | 1.66 | 2.07 | 450 |
| w=4u l=20u | 0.127 | 1.52 | 3.05 | 434 |

A narrower follower widens the span at both ends, but it starves the code-0 branch and raises the power at the top code.

The DC ratio of output to input current at code 0 is about 0.055, below the 0.086 that the budget assumes. The code-0 output branch then carries 1.9 nA at tt, 1.4 nA at ss_cold and 1.7 nA at ff_cold in `gm_dc`, which is below the 2 nA floor (row `branch_floor`, still open). Raising c0 or Iu would fix this, at some cost in power.
