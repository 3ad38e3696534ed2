# The model

The model in `model/` describes the filter as two differential nodes joined by four transconductors, with every parameter taken from simulations of the drawn `gm` cell at the corner. It runs as the command bench `model` of `signoff/mahogany.toml`, so at each corner it simulates the extracted cell with the schematic `bias` and `dac`, fits the cell at all 16 codes, solves the biquad and compares its code-8 cutoff with the transistor filter, which the same bench simulates.

## What is fitted

`model/decks/cell_short.sp` holds the outputs of one cell together through a 0 V source, so the cell's own CMFB sets their common mode, and runs at each code a DC sweep of the differential input from -250 to +250 mV, an `.ac` run for the input admittance and the transadmittance, and a `.noise` run read through a current-controlled source on the short. `model/decks/cell_free.sp` leaves the outputs free and drives them with a differential AC current for the output admittance. The capacitors of `design/biquad.sp` (`cap_cmim` and `cparasitic`) are measured one size at a time in an `.ac` run through the corner's header, since both follow the corner's `cap` setting by ±10%.

| Parameter | Fit | tt, code 8 |
|---|---|---|
| gm | slope of the DC sweep within ±2 mV | 232.19 nS |
| g3 | cubic term of a third-order fit within ±100 mV | |
| gi, Ci | real part and slope of the input admittance up to 20 kHz | 29 pS, 97 fF |
| go, Co | the same for the output admittance | 0.558 nS, 0.704 pF |
| delay | Im/Re of the transadmittance against -2πf, up to 2 kHz | 2.99 µs |
| white, flicker | non-negative fit of S = white + flicker/f, 1 Hz to 10 kHz | 1.83 µV/√Hz white |

Note that gm is the current into one output pin per volt of differential input. The `gm_dc` bench takes the difference of the two output currents, so its 464 nS is twice this figure. In the half circuit the floating capacitors count in full and the grounded ones a quarter of their sum over both nets, which gives C1 = 30.22 pF and C2 = 61.39 pF (with the bench's 2 pF loads) at tt.

## The equations

With V1 and V2 the differential voltages of n1 and of the output, and each cell's transadmittance gm (1 - s·delay),

    node 1:  (gm2 + go1 + go2 + go4 + gi2 + gi3 + s (C1 + co1 + co2 + co4 + ci2 + ci3)) V1 + gm4 V2 = gm1 Vin
    node 2:  -gm3 V1 + (go3 + gi4 + s (C2 + co3 + ci4)) V2 = 0

which for identical cells without delay are equations (18) to (20) of "A Low Voltage, Low Power Tunable Bulk-Driven Transconductor for Low Frequency Gm-C Filters", section 3. `model/biquad.py` solves them for the response, the DC gain, f0 and Q (from the coefficients of the determinant), and the -3 dB cutoff. The input noise is each cell's input-referred density carried to the output through its transimpedance and divided by |H|². Distortion comes from the same two equations in the time domain with i = gm v + g3 v³ in each cell, integrated to a steady state and read by a DFT over two periods.

The dynamic range of a code is the largest peak input at which THD is -40 dB, for a tone at an eighth of the code's cutoff, in rms over the input noise from 5 Hz to the cutoff. The row `dynamic_range` holds its smallest value over the 16 codes to 48 dB.

## First version missed the cutoff by 3.2%

Without the delay term the model gave 830.3 Hz at code 8 and tt against the transistors' 857.4 Hz, 3.15% off and outside the 3% of `model` (`signoff sim signoff/mahogany.toml model --corner tt` on the working tree before commit 32384fa). A fit of the transistor response to a second-order section gave f0 = 825.8 Hz and Q = 0.747, while the model had f0 = 823.5 Hz and Q = 0.713, so the natural frequency was right and Q was not. An `.ac` run of the cell showed that its transadmittance lags by 0.88° at 850 Hz. The lag comes from the translinear loops' poles, the same ones that make the resonance near 6 kHz, and in the two integrators it acts as negative damping. Putting the cell's measured complex transadmittance into the equations gave 854.7 Hz.

The fix is the delay term. The bench now also saves the short-circuit output current of the `.ac` run, `model/fit.py` fits the delay (2.99 µs at tt, code 8), and the matrix carries gm (1 - s·delay). The model then gives 848.9 Hz at tt, 0.98% under the transistors. What is left is mostly the 0.3% rise of |gm| toward the resonance at 850 Hz, which the model leaves out.

## Agreement with the transistors

From `signoff run signoff/mahogany.toml -j 7` of commit c051225:

| Corner | fc8 model (Hz) | fc8 transistors (Hz) | fc_err_pct | THD model / `thd` (dB) | noise model / `noise` (µVrms) |
|---|---|---|---|---|---|
| tt | 848.9 | 857.4 | 0.98 | -50.4 / -49.4 | 125.8 / 124.3 |
| ss_cold | 699.7 | 705.3 | 0.80 | -44.4 / -42.8 | 109.9 / 108.6 |
| ss_hot | 714.5 | 719.3 | 0.66 | -52.0 / -51.5 | 133.2 / 131.7 |
| ff_cold | 970.6 | 983.8 | 1.35 | -47.5 / -45.4 | 118.0 / 116.6 |
| ff_hot | 1022.7 | 1037.2 | 1.39 | -55.3 / -54.7 | 134.8 / 133.4 |

The model's THD is 0.5 to 2.1 dB better than the transistors', because only the cubic term is kept, and its noise is about 1% higher. That is why `dynamic_range` asks 3 dB more than the 45 dB that the specification's THD and noise rows allow together.
