# mahogany-biquad datasheet

mahogany-biquad is a fully differential second-order Butterworth low-pass filter for IHP SG13G2, built as a Gm-C biquad from four identical transconductors. It is the anti-alias stage of a vibration and strain channel. A static 4-bit code sets the cutoff from about 80 Hz to about 1.3 kHz in 16 nearly equal steps, and the cutoff at code 8 moves by 0.91% from -40 to 85 °C. The block draws 2.41 µW from 1.2 V at the top code.

Each transconductor is a source-degenerated PMOS pair in weak inversion followed by a translinear variable-gain mirror, whose gain K = (I1/I2)^(mp/mn) the code sets through I1. A weak-inversion beta multiplier with an `rppd` resistor biases every block, so Gm follows that resistor and the MIM capacitors, and not VT or the slope factor. The filter contains no clocked logic, no forward-biased junction and no trimming.

## Block diagram

```
            code3..0
               |
  +------+  +--v--+  vb1 (I1), vb2 (I2)
  | bias |--| dac |------------+------------+------------+------------+
  +------+  +-----+            |            |            |            |
      |  vbp, vbn (unit)       |            |            |            |
      +------------------------+------------+------------+------------+
                               |            |            |            |
 inp,inn -[10k]---------> [ gm1 ]-->+    [ gm2 ]      [ gm3 ]      [ gm4 ]
                                    |     in,out       in: n1       in: n2
                                 n1 +--<-- n1          out: n2      out: n1 (inverted)
                         Cf1 floating + Cg1 grounded   Cf2 floating
                                                        n2 = outp,outn --> 2 pF each
```

gm1 converts the input into a current on n1, gm2 damps n1, gm3 integrates n1 onto the output, and gm4 feeds the output back onto n1. With four equal transconductors the DC gain is 1, the natural frequency is Gm/(2π√(C1C2)) and Q = √(C1/C2), so C2 = 2C1 gives the Butterworth Q of 0.707. Each transconductor holds its own outputs at `vcm` with a common-mode feedback loop.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | 0 V, also the substrate |
| `inp`, `inn` | analog input | differential signal around `vcm`, gate inputs |
| `outp`, `outn` | analog output | differential signal around `vcm`, for a capacitive load |
| `vcm` | analog input | common-mode reference, 0.35 V, draws no DC current |
| `code3` to `code0` | digital input | cutoff code, `code3` is the MSB, static CMOS levels |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | °C |
| `vcm` | | 0.35 | | V |
| Input common mode | | `vcm` | | |
| Differential input for the specified THD | | | 100 | mVpp |
| Source impedance per input (benches) | | 10 | | kΩ |
| Load per output (benches) | | 2 | | pF |
| Code pins | 0 or `vdd`, static | | | |

The benches drive `vcm` through 10 kΩ and the code pins through 1 kΩ, which is what a shared reference and a register output look like from the filter.

## Electrical characteristics

The five corners are tt (1.20 V, 27 °C), ss_cold and ss_hot (slow devices, 1.08 V, -40 and 85 °C, high resistors and capacitors) and ff_cold and ff_hot (fast devices, 1.32 V, -40 and 85 °C, low resistors and capacitors). Every figure below is from one run (see "Where the figures come from"). The source column says what was simulated: "extracted" means `gm`, `bias` and `dac` as the netlists extracted from their drawn cells, with the filter capacitors and the top level as schematics, "model" means the Python model fitted to those netlists at the corner, and "cell" means the extracted `gm` cell alone.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Cutoff at code 8 | within ±30% of tt | 739.2 Hz | 0.822 (ss_cold), 1.195 (ff_hot) of tt | extracted |
| Cutoff change over -40 to 85 °C, code 8 | ±8% (stretch ±4%) | 0.91% | tt only | extracted |
| Lowest cutoff over the codes | at most 100 Hz | 79.4 Hz | 97.5 Hz (ff_hot) | extracted |
| Highest cutoff over the codes | at least 1 kHz | 1310 Hz | 1053 Hz (ss_hot) | extracted |
| DC gain, 16 codes | 0 ±1 dB | -0.030 dB | -0.057 dB (ff_hot) | extracted |
| Peaking, 16 codes | at most 0.5 dB | 0.016 dB | 0.024 dB (ff_hot) | extracted |
| DC gain over 20 mismatch samples, mean ± 3σ | 0 ±1 dB | -0.46 to +0.64 dB (σ 0.18 dB) | tt only | extracted |
| THD, 100 mVpp at 100 Hz, code 8 | at most -40 dB | -48.2 dB | -41.9 dB (ss_cold) | extracted |
| THD over 10 mismatch samples | at most -40 dB | -40.01 dB worst | tt only | extracted |
| Input noise, 5 to 500 Hz, code 8 | at most 200 µVrms | 116 µVrms | 125 µVrms (ss_hot) | extracted |
| Power at code 15, 1.2 V, 27 °C | at most 2.5 µW | 2.41 µW | tt only | extracted |
| 8 kHz rejection against 100 Hz, from power-up | at least 30 dB | 42.1 dB | 38.1 dB (ff_cold) | extracted |
| Start-up, 10 µs and 1 ms supply ramps | at most 5 ms | 1.77 ms | 3.12 ms (ss_cold) | extracted |
| Common-mode overshoot after a 10 mV `vcm` step | at most 20% | 0.58% | 2.16% (ss_cold) | extracted |
| Model cutoff against the transistors, code 8 | at most 3% | 0.20% | 0.46% (ff_cold) | model |
| Output offset σ over 20 mismatch samples (stretch) | at most 5 mV | 4.999 mV | tt only | extracted |
| Gm-loop overshoot (`gm_stability`), codes 0 and 15 | at most 20% | 6.8% | 9.0% (ff_cold) | cell |

Every row holds. Two of them hold with little room: the worst of the ten THD mismatch samples is 0.01 dB inside its limit, and the offset σ meets its stretch limit by 1 µV. The DC gain over mismatch spreads with the offsets of the translinear loops (the note on DC gain over mismatch).

The project's own rows, on the same netlists:

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Dynamic range, smallest over the 16 codes | at least 48 dB | 52.0 dB | 50.3 dB (ff_cold) | model |
| Recovery after a 1 Vpp burst | at most 3 ms | 1.56 ms | 2.31 ms (ss_hot) | extracted |
| Common mode after the burst | at most 5 mV | 1.21 mV | 2.39 mV (ff_hot) | extracted |
| Glitch of a code change 8 to 0, 1 µs and 10 µs pin edges | at most 2 mV | 0.053 mV | 0.268 mV (ff_hot) | extracted |
| Smallest cutoff ratio of successive codes | at least 1.01 | 1.065 | 1.060 (ss_hot) | extracted |
| Common-mode tracking error 3.5 ms after a 10 mV `vcm` step | at most 10% | 0.21% | 0.34% (ss_hot) | extracted |
| Ring 1.0 to 1.4 ms after a 10 mV supply step, peak to peak | at most 0.1 mV | 0.009 mV | 0.018 mV (ss_hot) | extracted |
| Smallest drain voltage in the translinear loops | at least 124 mV | 346 mV | 168 mV (ff_hot) | extracted |
| Output conductance, share of Gm, code 0 | at most 0.5% | 0.21% | 0.37% (ss_cold) | extracted |
| Smallest branch current, code 0 | at least 2 nA | 3.17 nA | 2.20 nA (ss_cold) | extracted |
| Start-up injector current once the reference runs | at most 0.35 nA | 0.000 nA | 0.008 nA (ff_hot) | extracted |
| Signed DC gain, code 8 | at least 0.5 | 0.998 | 0.995 (ss_cold) | extracted |
| Branch ratio of the beta multiplier, every `.op`-based bench | 0.8 to 1.25 | 0.958 to 0.969 | 0.933 (ss_cold) | extracted |

The last row reads the two branch currents of the reference at the operating point of each bench, so that a reference in a false state cannot pass unseen.

## Dynamic range at each code

The model takes the largest input at which THD is -40 dB, with a tone at an eighth of the code's cutoff, and divides its rms value by the input noise from 5 Hz to that cutoff. The table gives the result in dB.

| Code | Model cutoff at tt (Hz) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 | 79 | 56.3 | 55.9 | 57.3 | 55.1 | 53.7 |
| 1 | 154 | 55.6 | 55.2 | 56.7 | 54.4 | 55.7 |
| 2 | 233 | 54.9 | 54.6 | 56.0 | 53.7 | 55.4 |
| 3 | 315 | 54.4 | 54.1 | 55.6 | 53.2 | 54.9 |
| 4 | 400 | 54.0 | 53.6 | 55.2 | 52.7 | 54.6 |
| 5 | 484 | 53.6 | 53.3 | 54.9 | 52.3 | 54.2 |
| 6 | 568 | 53.4 | 53.0 | 54.6 | 51.9 | 54.0 |
| 7 | 652 | 53.1 | 52.7 | 54.5 | 51.7 | 53.8 |
| 8 | 738 | 52.9 | 52.5 | 54.3 | 51.4 | 53.6 |
| 9 | 820 | 52.7 | 52.3 | 54.1 | 51.2 | 53.4 |
| 10 | 902 | 52.6 | 52.1 | 54.0 | 51.0 | 53.3 |
| 11 | 983 | 52.4 | 52.0 | 53.9 | 50.8 | 53.2 |
| 12 | 1064 | 52.3 | 51.8 | 53.8 | 50.7 | 53.1 |
| 13 | 1143 | 52.2 | 51.7 | 53.7 | 50.5 | 53.0 |
| 14 | 1222 | 52.1 | 51.6 | 53.7 | 50.4 | 52.9 |
| 15 | 1299 | 52.0 | 51.5 | 53.6 | 50.3 | 52.8 |

The range is widest at code 0, where the noise band is narrowest, and falls by about 4.3 dB to code 15. The peak input at -40 dB THD stays between 82 and 90 mV at tt over all codes, because the degenerated input pair sets it and the code only scales the mirror behind it. At ff_hot, code 0 is the exception. Its peak input is 72 mV, against 96 to 108 mV at the other codes of that corner, so its range is 2 dB below code 1. The model's THD at code 8 is 0.4 to 2.0 dB better than the transistors' (most at ff_cold), so the transistor filter's range can be up to about 2 dB lower than this table.

## Typical curves

![Response at the 16 codes](response_codes.png)

![Cutoff against code](cutoff_code.png)

![Cutoff against temperature](cutoff_temperature.png)

![THD against input level](thd_level.png)

![Input noise density](noise_density.png)

## Special cases

### Code change while running

The code may be changed while the filter runs. The bench `codestep` holds 50 mV of differential DC input, lets the code fall from 8 to 0 through the MSB pin, then raises every pin (0 to 15) and lowers every pin again (15 to 0), all in one transient with no time points added at the edges. Since the DC gain is the same at every code, only the glitch needs to settle, and it decays with the time constant of the new cutoff.

| Corner | 8 to 0, 1 µs edge (mV) | 8 to 0, 10 µs edge (mV) | 0 to 15 (mV) | 15 to 0 (mV) |
|---|---|---|---|---|
| tt | 0.053 | 0.053 | 0.57 | 0.05 |
| ss_cold | 0.032 | 0.032 | 0.60 | 0.05 |
| ss_hot | 0.028 | 0.028 | 1.20 | 0.05 |
| ff_cold | 0.116 | 0.116 | 0.44 | 0.11 |
| ff_hot | 0.268 | 0.268 | 0.35 | 0.29 |

The all-pin changes use 1 µs edges. At tt the output is back within 1% of its shift 1.29 ms after the 8 to 0 edge. Slow edges on all four pins at once are not covered, because the simulation of 10 µs edges on every pin stops with "Timestep too small" when the four Schmitt triggers flip within one time step (the note on the crossings). Code pins driven from logic, whose edges are a few nanoseconds, are the intended use.

### Power-up

The reference has a start-up injector and the outputs have common-mode clamps, and the filter starts from both supply ramps of the specification. The bench `startup` ramps `vdd` from 0 V in 10 µs and in 1 ms at code 0 and measures the time from the start of the ramp until the output common mode is within 10 mV of `vcm` and the reference current within 5% of its final value, against a limit of 5 ms.

| Ramp | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 10 µs | 0.58 ms | 0.98 ms | 0.62 ms | 0.35 ms | 0.65 ms |
| 1 ms | 1.77 ms | 3.12 ms | 1.66 ms | 1.79 ms | 1.73 ms |

The bench `function` starts the filter from a supply ramp and checks that it passes 100 Hz and rejects 8 kHz by 38 dB or more at every corner.

### Supply steps

After a 10 mV step on `vdd` at code 8, the common modes of n1 and of the output and the differential output move by at most 0.018 mV peak to peak between 1.0 and 1.4 ms after the step at every corner (bench `supplykick`, trapezoidal integration at 0.5 µs steps, so that a ring is not damped by the integrator). The loop-gain margins of every loop in the cells are in the note on loop stability.

### Input overdrive

A differential input of 1 Vpp (0.25 V peak on each input) is ten times the specified swing and overloads the transconductors, but neither the translinear loops nor the common-mode feedback latch. The bench `overdrive` applies three periods at 100 Hz, code 8, between 100 mVpp passages, and compares the output with the same run without the burst. The output is back within 0.5 mV of the undisturbed waveform 1.56 ms after the burst at tt and 2.31 ms at worst (ss_hot), and the common modes of n1 and of the outputs are then within 2.39 mV of `vcm` (ff_hot), which is their offset before the burst.

### Pins that must never float

`vcm` and the four code pins must always be driven. A floating `vcm` leaves the common-mode feedback of all four transconductors without a reference, and a floating code pin leaves the cutoff undefined. `inp` and `inn` are gate inputs with no DC path inside the filter, so the source must also set their common mode at `vcm`.

## Layout

`gm`, `bias` and `dac` are drawn by `layout/gm.py`, `layout/bias.py` and `layout/dac.py` from the kit's parametric cells. Each passes the kit's DRC deck with no error and matches its schematic in LVS, and our own measurement of the latch-up tie distance (LU.b) and the wide-metal spacing finds no violation. The filter capacitors and the top level are not drawn yet.

| Cell | Size (µm) | Area (µm²) | Matching |
|---|---|---|---|
| `gm` | 230.4 × 174.2 | 40,136 | input pair, degeneration and translinear devices in common-centroid groups with dummies |
| `bias` | 344.2 × 62.9 | 21,641 | the 1:8 pair as a common-centroid array of nine units with dummies, the `rppd` bars side by side with end dummies over one well |
| `dac` | 129.2 × 130.8 | 16,906 | the I1 and I2 diodes and every unit sink in one common-centroid array with dummies, the drivers apart |

The sizes are those that the scripts print for commit a02d50c. The pictures were drawn by `layout/plot.py`.

![The drawn gm cell](gm_layout.png)

![The drawn bias cell](bias_layout.png)

![The drawn dac cell](dac_layout.png)

## Bench conditions

Every bench instantiates the whole filter (`design/biquad.sp`) unless it says otherwise, with 10 kΩ in series with each input and with `vcm`, 1 kΩ in series with each code pin and 2 pF on each output.

| Bench | Analysis | Conditions |
|---|---|---|
| `ac` | `.op`, `.ac` 1 Hz to 100 kHz | code 8, 1 V differential AC; cutoff at -3 dB from the level at 1 Hz |
| `codes` | `.op`, `.ac` | each of the 16 codes |
| `drift` | `.op`, `.ac` | code 8 at -40, -15, 0, 27, 50 and 85 °C |
| `thd` | transient from `.op`, 12 ms | 100 mVpp differential at 100 Hz, code 8; one period after 2 ms, harmonics 2 to 9 |
| `noise` | `.noise` 5 to 500 Hz | code 8, input-referred |
| `power` | transient from power-up, 10 ms | code 15, supply current averaged from 8 to 10 ms |
| `function` | transient from power-up, 15 ms | code 8, 100 Hz and 8 kHz tones, rejection of 8 kHz against 100 Hz |
| `startup` | two transients from power-up | code 0, supply ramps of 10 µs and 1 ms |
| `cmstep` | two transients from `.op` | 10 mV step on `vcm`, codes 0 and 15, n1 and output watched |
| `offset` | `.op` | code 8, inputs at `vcm`, over mismatch |
| `codestep` | transient from `.op`, 20 ms | 50 mV differential DC input; code 8 to 0 at 1 ms through the MSB (1 µs and 10 µs edges, one run each), every pin rising at 12 ms and falling at 16 ms (1 µs edges) |
| `supplykick` | transient from `.op`, 1.6 ms, trapezoidal rule at 0.5 µs | code 8, 10 mV step on `vdd` at 0.2 ms; n1 and output common modes and the differential output from 1.0 to 1.4 ms |
| `overdrive` | two transients, 50 ms | code 8, 100 mVpp at 100 Hz, 1 Vpp from 5 to 35 ms, against the same run without the burst |
| `gm_dc` | `.op`, DC sweeps, `.ac` | one `gm` from the real `bias` and `dac`, codes 0, 8 and 15; output conductance from a 1 mHz AC current |
| `bias_op` | `.op`, two transients | the reference alone, supply ramps of 10 µs and 1 ms |
| `gm_step` | transients | one extracted `gm` with the loads of the gm3 position, codes 0 and 15: a 10 mV differential step, a 10 mV `vcm` step, and a 1 mV step on `vb2` at 0.1 µs steps for the ring of the I2 sink line |
| `model` | block simulations, fit, `.ac` of the filter | one `gm` at the 16 codes, the capacitors at the corner, the filter at code 8 |

## Where the figures come from

Every filter figure in this datasheet, the dynamic range table and the plots come from `signoff run signoff/mahogany.toml -j 4` of commit a02d50c, with `gm`, `bias` and `dac` extracted (SIGNOFF PASS: 36 of 36 rows met, 4 of 4 planted faults caught), whose spec folder `doc/plots.py` read. `gm_stability` comes from `signoff run signoff/gm.toml -j 2` of commit 7822df4 (SIGNOFF PASS, both planted faults caught), whose `gm` cell is that of a02d50c. The cell sizes are those printed by the layout scripts at a02d50c. The circuits, layout scripts and benches of the filter have not changed since that commit, apart from the folder in which the layout scripts let the kit keep its temporary files. The model and its agreement with the transistors are described in the note on the model, the loop margins in the note on loop stability, and the crossings of the specification's ranges outside the five corners in the note on the crossings.
