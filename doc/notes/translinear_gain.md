# Translinear gain of the transconductor

Each side of the `gm` cell passes its input current Ib ± i through a loop of four devices. The NMOS M2 carries Ib ± i, the PMOS follower M6 carries I1 from `vb1`, the PMOS M7 carries a quarter of I2 from `vb2`, and the NMOS M3 sinks the output current. The loop sets VGS2 + VSG6 = VSG7 + VGS3, so in weak inversion the output is K·(Ib ± i) with K = (I1/I2)^(mp/mn). M7 has a quarter of the W/L of M6 (four of its devices in series), so at code 8 both followers run at the same current density and K is 1 whatever the slope factors do.

What sets the cutoff is the small-signal gain of the loop, gm3/gm2, and not the ratio of DC currents. The two agree only while M2 and M3 stay in weak inversion. In this PDK they cannot stay there at every corner. A long NMOS at VGS = 0 still conducts tens of nanoamperes per square at ff_hot, and at code 0 the gate of M3 sits 70 to 100 mV below that of M2. The lower device of M2 and M3 is therefore narrow and long (w=3.4u l=45u, W/L = 0.076), which leaves the gate of M3 at about 28 mV at ff_hot and code 0. At code 15, when M3 carries about 83 nA at tt, this device is in moderate inversion, and its gm grows more slowly than its current.

The PMOS followers (W/L = 0.1 for M6) are chosen so that their own moderate inversion makes up for part of this loss, and the small-signal K lands close to its weak-inversion value at both ends.

## Measured K

K(0) and K(15) below are the cell's Gm at that code divided by its Gm at code 8, from the block testbench `gm_dc` (outputs held at `vcm`, ±1 mV differential input), run with `signoff sim` at each corner at commit ec0a45e. The cell is biased by the real `bias` and `dac` cells, so the Gm column holds the spread of the reference resistor and of the DAC. K(8) is the DC output current of M3 divided by the current of M2 at code 8.

| Corner | Gm at code 8 (nS) | K(0) | K(8), DC | K(15) | Smallest branch at code 0 (nA) | Loop's smallest VDS (mV) |
|---|---|---|---|---|---|---|
| tt | 456 | 0.106 | 0.992 | 1.74 | 2.94 | 326 |
| ss_cold | 418 | 0.106 | 0.983 | 1.80 | 2.04 | 350 |
| ss_hot | 423 | 0.120 | 0.968 | 1.69 | 2.95 | 316 |
| ff_cold | 464 | 0.094 | 1.002 | 1.81 | 2.35 | 331 |
| ff_hot | 490 | 0.092 | 0.985 | 1.68 | 2.15 | 130 |

K(8) lies between 0.97 and 1.00. The shortfall comes mostly from M7, whose drain sits only 0.1 to 0.2 V below its source, and from the different drain voltages of M2 and M3.

## Branch floor

The specification asks that the smallest branch carries at least 2 nA at code 0 at every corner. `gm_dc` reports the smallest of the cell's branch currents at code 0 with the CMFB closed. That is normally the output branch M3, but at ff_hot the follower M5 is smaller, because its sink then has only about 28 mV of drain voltage. At ss_cold the unit current is only 2.64 nA (PTAT, slow resistor), against 4.0 nA at tt, so ss_cold sets the floor.

The code-0 output branch is K_DC(0)·Ib. Written with the small-signal K, it is η2·K(0)·Ib, where η2 is the gm of M2 over its weak-inversion value I/(nVT). K(0) is held down by the row `reach_low` at the fast corners, so the floor can only be bought with Ib, with η2, or with what margin the span has left. Ib also sets the output current at code 15 and the tail, which are most of the power. At 3349672, η2 was about 0.65, so a third of the code-0 current was lost to the moderate inversion of M2, and the same effect made the code-15 output current larger than its small-signal share.

The levers were run on `gm_dc` (cell of 3349672 with the change applied, bench of 0931925):

| Lever | Smallest branch at code 0, tt / ss_cold (nA) | K(0) at ff_cold | Cell supply at code 15, tt (nA) | Verdict |
|---|---|---|---|---|
| none | 1.84 / 1.09 | 0.087 | 455 | floor missed |
| M7 at I2/4, I2/4 copy and M7 each four in series | 1.85 / not run | 0.082 at tt | 401 | kept, saves 54 nA a cell with K(8) at 0.998 |
| M7 at I2/4 as one device, w=1u l=40u or w=0.5u l=20u | | | | rejected, K(8) at 1.07 or 1.21 from the length and width effects |
| M6 at I1/4 as well | | | | rejected without a run, M6 would carry 0.3 units (0.8 nA at ss_cold) at code 0 |
| c0 from 0.75 to 0.95 units, with M7 at I2/4 | 2.29 / 1.44 | 0.093 | 402 | span margin spent, floor short |
| the same with the tail at 10.75 units | 3.02 / 1.95 | 0.107 | 444 | code 0 near 100 Hz at ff_cold, because K(0) rises with Ib as M2 goes deeper into moderate inversion |
| followers at w=1.5u, c0 at 1.1, tail at 11.75 units | 3.03 / 2.19 | 0.103 | 477 | power about 2.49 µW |
| M2/M3 lower devices at twice the W/L | 1.61 / 0.95 | | 432 | loop headroom 70 mV at ff_hot |
| M2/M3 lower devices at w=3.4u, M4 at l=40u, M5 at l=80u, tail at 10.25 units, c0 at 1.2 units, M7 at I2/4 | 2.94 / 2.04 | 0.094 | 446 | chosen (c362b7e) |

Raising the unit current itself (in the DAC and the tails together) raises every branch, Gm and the capacitors alike, so each percent of floor costs about a percent of the 1.6 µA that the cells draw. That is the most expensive lever and was not used.

The chosen cell moves M2 nearer weak inversion (η2 rises), which is what lets the floor rise without spending the span. The wider M2 alone broke the headroom at ff_hot, so the followers M4 and M5 are longer (l=40u and l=80u), which lifts d2p and d7p by their larger VGS. At ff_hot the loop's smallest drain voltage is then 130 mV against the 124 mV row.

## Power

The followers carried I1 + I2 on each side of every cell, 42% of the filter's current at code 15. M6 must keep all of I1, because a scaled copy would be under the floor at code 0. M7 runs at I2/4, so a cell at code 15 and tt now draws about:

| Branch, both sides | Current (nA) |
|---|---|
| tails | 78 |
| M6 (I1) | 138 |
| M7 (I2/4) and the I2/4 line | 30 |
| output stage M3 | 166 |
| follower sinks, replica sink, CMFB tails | 35 |
| total (`gm_dc`, `idd_na`) | 445, against 455 at 3349672 |

The split is from the operating point of `gm_dc` at code 15 and tt at 5d51e48, whose currents equal those of ec0a45e.

The power row (`power`, tt, code 15) measured 2.38 µW at 3349672 and 2.35 µW at ec0a45e, which leaves 6.2% of margin with the floor paid for.

## Tuning span

All four cells share the code, so the cutoff follows Gm(code) of one cell. The capacitors were recentred for about 830 Hz at code 8 at tt. The `codes` bench on the whole filter gives these end points at ec0a45e:

| Corner | Code 0 (Hz) | Code 15 (Hz) | Required |
|---|---|---|---|
| tt | 88 | 1479 | |
| ss_cold | 73 | 1268 | |
| ss_hot | 84 | 1212 | code 15 at or above 1 kHz |
| ff_cold | 88 | 1731 | |
| ff_hot | 93 | 1715 | code 0 at or below 100 Hz |

Code 0 keeps 7% of margin at ff_hot and code 15 keeps 21% at ss_hot. The low end is the tighter one because the larger c0 and Ib spent most of the span that the code-0 branch could buy, and that margin is what a further raise of the floor would cost.

The W/L of M6 and M7 acts as a knob on the effective exponent, because it sets how far the followers are driven into moderate inversion. Two other sizes were run at tt on an earlier version of the cell, with everything else unchanged:

| M6, M7 | K(0) | K(15) | Code-0 output branch (nA) | Supply current at code 15 (nA) |
|---|---|---|---|---|
| w=1u l=20u | 0.051 | 1.86 | 1.17 | 475 |
| w=2u l=20u (chosen) | 0.088 | 1.66 | 2.07 | 450 |
| w=4u l=20u | 0.127 | 1.52 | 3.05 | 434 |

A narrower follower widens the span at both ends. The code-0 branch follows the small-signal K(0) in all three (about 23 nA times K(0) at tt), so the follower size moves where the span sits and not how much branch current a given K(0) buys.
