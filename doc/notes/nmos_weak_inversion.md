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

## Headroom at ff_hot in the loop

Two later changes of the `gm` cell hit the same limit, and both figures are from `gm_dc` at ff_hot.

- Doubling the W/L of the M2 and M3 lower devices (to push M2 toward weak inversion) put the gate of M3 at 18 mV at code 0 and the drain of M2 at 70 mV, against the 124 mV row `loop_headroom`. The cell now takes W/L 0.076 instead of 0.1, with the followers M4 and M5 lengthened to l=40u and l=80u so that their larger VGS lifts d2p and d7p (130 mV at c362b7e).
- Widening the M7 sink reference and the sinks to four times their width (w=40u and w=8u, l=40u, four fingers) took the reference drain `dr` to 120 mV and K(8) to 0.94, because the wider diode needs less VGS than the long NMOS threshold allows at ff_hot. Taking the area by length instead keeps `dr` above 124 mV (130 mV with w=3u l=60u at ec0a45e). The longest version, w=4u l=80u, made the sink line oscillate slowly at ss_hot (see the note on DC gain over mismatch).

## Still open

The DAC's unit sinks sit at about 0.8 V of drain and the bias reference at about 0.6 V, so the DAC currents are about 18% above the plan at tt (`dac_codes`, I1 = 43.6 nA at code 8 at 5d51e48). Gm follows I1 and the capacitors were sized from the simulated Gm, so the cutoff is right, but every DAC-fed branch draws that much more power. Cascoding the DAC units would remove most of it.
