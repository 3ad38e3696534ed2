# Translinear gain of the transconductor

Each side of the `gm` cell passes its input current Ib ± i through a loop of four devices. The NMOS M2 carries Ib ± i, the PMOS follower M6 carries I1 from `vb1`, the PMOS M7 carries I2 from `vb2`, and the NMOS M3 sinks the output current. The loop sets VGS2 + VSG6 = VSG7 + VGS3, so in weak inversion the output is K·(Ib ± i) with K = (I1/I2)^(mp/mn). At code 8, I1 = I2 and M6 and M7 carry the same current, so K is 1 whatever the slope factors do.

What sets the cutoff is the small-signal gain of the loop, gm3/gm2, and not the ratio of DC currents. The two agree only while M2 and M3 stay in weak inversion. In this PDK they cannot stay there at every corner. A long NMOS at VGS = 0 still conducts tens of nanoamperes per square at ff_hot, and at code 0 the gate of M3 sits 70 to 100 mV below that of M2. The lower device of M2 and M3 is therefore narrow and long (W/L = 0.05), which keeps the gate of M3 at about 40 mV at ff_hot. At code 15, when M3 carries about 70 nA at tt, this device is in moderate inversion, and its gm grows more slowly than its current.

We chose the PMOS followers (W/L = 0.1) so that their own moderate inversion makes up for part of this loss. The DC exponent comes out above 1 at both ends, while the small-signal K lands close to its weak-inversion value at code 0 and about 8% low at code 15.

## Measured K

K(0) and K(15) below are the cell's Gm at that code divided by its Gm at code 8, from the block testbench `gm_dc` (outputs held at `vcm`, ±1 mV differential input). K(8) is the DC output current of M3 divided by the current of M2 at code 8. The DC ratios at codes 0 and 15 are listed as well, because they set the branch currents and the power.

| Corner | Gm at code 8 (nS) | K(0) | K(8), DC | K(15) | DC ratio, code 0 | DC ratio, code 15 |
|---|---|---|---|---|---|---|
| tt | 337 | 0.088 | 0.981 | 1.66 | 0.059 | 2.00 |
| ff_cold | 384 | 0.088 | 0.999 | 1.70 | 0.061 | 2.09 |
| ss_hot | 298 | 0.091 | 0.963 | 1.62 | 0.059 | 1.91 |
| ff_hot | 365 | 0.074 | 0.974 | 1.61 | 0.079 | 1.94 |
| ss_cold | 309 | 0.086 | 0.975 | 1.70 | 0.059 | 2.02 |

The testbench makes the unit current PTAT and scales it with the `rppd` corner and temperature coefficient, so the Gm column already holds the resistor's share of the spread. K(8) lies between 0.96 and 1.00. The shortfall comes mostly from M7, whose drain sits only 0.1 to 0.2 V below its source, and from the different drain voltages of M2 and M3.

## What it means for the tuning span

All four cells share the code, so the cutoff follows Gm(code) of one cell. With the capacitors sized for 800 Hz at 340 nS and the `cap_cmim` corner added (+10% at ss_hot, -10% at ff_cold), the measured figures give these end points:

| Corner | Code 0 (Hz) | Code 15 (Hz) | Required |
|---|---|---|---|
| tt | 70 | 1316 | |
| ff_cold | 89 | 1708 | code 0 at or below 100 Hz |
| ss_hot | 58 | 1031 | code 15 at or above 1 kHz |

The low end behaves as the architecture (section Budgets) assumes. K(0) is 0.088 at ff_cold, so code 0 reaches 89 Hz, with 11% of margin. The high end is short. K(15) is 1.62 at ss_hot instead of 1.8, so code 15 reaches 1031 Hz, which leaves 3% of margin instead of 12%. That figure already includes the small transistor term at ss_hot (Gm at code 8 is 2% under its ideal value there, not 5%).

The W/L of M6 and M7 acts as a knob on the effective exponent, because it sets how far the followers are driven into moderate inversion. We ran two other sizes at tt, with everything else unchanged:

| M6, M7 | K(0) | K(15) | Code-0 output branch (nA) | Supply current at code 15 (nA) |
|---|---|---|---|---|
| w=1u l=20u | 0.051 | 1.86 | 1.17 | 475 |
| w=2u l=20u (chosen) | 0.088 | 1.66 | 2.07 | 450 |
| w=4u l=20u | 0.127 | 1.52 | 3.05 | 434 |

A narrower follower widens the span at both ends, but it starves the code-0 branch and raises the power at the top code.

The span can also be recentred, because the low end has margin to spare. One option is to make the capacitors about 4% smaller, which puts both ends about 7% inside the rows. The other is to widen the I1 range of the DAC at the top codes. Neither has been simulated yet.

The DC ratio at code 0 is 0.059, below the 0.086 that the budget assumes. The output branch then carries 2.07 nA at tt but only 1.49 nA at ss_cold and 1.85 nA at ff_cold, which is below the 2 nA floor. Raising c0 or Iu would fix this, and both belong to the DAC and the bias. The same ratio reaches about 2.0 at code 15, so the output stage draws 140 nA at the top code instead of 126 nA.
