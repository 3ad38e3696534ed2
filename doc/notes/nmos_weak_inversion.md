# NMOS at nanoampere currents

## What failed

The plan assumed a long-channel NMOS threshold of about 0.12 V at ff_hot, so that a diode could be kept above 4VT by a shorter length. Operating points of diode-connected devices in this PDK showed that it is much worse:

| Device, diode-connected | Current | tt, 27 °C | ff, 85 °C, 1.32 V | ss, -40 °C, 1.08 V |
|---|---|---|---|---|
| nmos w=1u l=10u | 4 nA | 128 mV | 45 mV | 225 mV |
| nmos w=20u l=10u | 35 nA | 57 mV | 11 mV | 150 mV |
| nmos w=0.15u l=15u | 4 nA | 176 mV | 68 mV | 294 mV |
| pmos w=1u l=10u | 4 nA | 254 mV | 168 mV | 336 mV |

A plain NMOS diode at these currents has 11 to 68 mV across it at ff_hot, against the 124 mV that a saturated diode needs, and a shorter length does not help at nanoamperes. The second surprise came during the block work. A w=1u l=10u NMOS in weak inversion carries about 27% more current at 0.9 V of drain than at 0.3 V, so an NMOS copy is only as good as the match of its drain voltage. PMOS devices change by less than 0.5% over the same range.

## Fix

- Copied NMOS diodes are level-shifted. The gate is driven from the drain through a narrow, long NMOS follower (w=0.15u, l=15u to 40u) with a small sink, which keeps the drain above 4VT at ff_hot.
- M2 and M3 of the translinear loop and the M7 sinks are self-cascoded (a wide l=2u device above a long l=45u one), so their current no longer follows the drain voltage.
- The NMOS mirror of the beta multiplier sits under identical cascodes with their gates on `vbp`, which keeps its two drains within a few millivolts.
- The M7 sinks copy I2 from `vb2` through a local line instead of from `vbn`, because 8.75 `vbn` units at the DAC's drain voltage carry about 25% more than at D7.

## Still open

The DAC's unit sinks sit at about 0.8 V of drain and the bias reference at about 0.6 V, so the DAC currents are about 18% above the plan at tt (`dac_codes`, I1 = 41.4 nA at code 8). Gm follows I1 and the capacitors were sized from the simulated Gm, so the cutoff is right, but the power at code 15 is 2.38 µW at tt against the 2.5 µW limit (`power` bench). Cascoding the DAC units would remove most of it.
