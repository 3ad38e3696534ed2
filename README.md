# mahogany-biquad

mahogany-biquad is a programmable second-order Butterworth Gm-C low-pass filter on IHP SG13G2, built from thin-oxide `sg13_lv` devices, `rppd` resistors and `cap_cmim` capacitors. It is the anti-alias stage of a vibration and strain channel. A static 4-bit code sets the cutoff from below 100 Hz to above 1 kHz, and the cutoff is held from -40 to 85 °C on a 1.08 to 1.32 V supply.

Each transconductor is a gate-driven, source-degenerated PMOS pair in weak inversion followed by a translinear variable-gain mirror, K = (I1/I2)^(mp/mn), so no junction is ever forward-biased and nothing leaks away the cutoff when the die is hot. A weak-inversion beta multiplier with an `rppd` resistor biases everything, which ties Gm to that resistor rather than to VT or the slope factor.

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

## Ports

| Port | Direction | Level |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, 0 V (also the substrate) |
| `inp`, `inn` | input | common mode `vcm`, 100 mVpp differential specified |
| `outp`, `outn` | output | common mode `vcm`, loaded by 2 pF each |
| `vcm` | input | 0.35 V, draws no DC current |
| `code3` to `code0` | input | CMOS, static, `code3` is the MSB |

`vcm` and the code pins must never float.

## Results

Every figure below is from the schematic (no block is drawn yet), from the `signoff run` of `.ci/run` on a clean clone of commit 8ae9fb0, whose verdict was SIGNOFF OPEN with only the rows of `signoff/pending` failing.

| Row | Specification | tt | Worst corner |
|---|---|---|---|
| cutoff at code 8 | within ±30% of tt | 836 Hz | 0.831 (ss_cold) and 1.201 (ff_hot) of tt |
| cutoff drift, -40 to 85 °C, code 8 | ±8% (stretch ±4%) | 1.37% | tt only |
| lowest cutoff over the codes | at most 100 Hz | 68 Hz | 83 Hz (ff_cold) |
| highest cutoff over the codes | at least 1 kHz | 1414 Hz | 1171 Hz (ss_hot) |
| DC gain, 16 codes | 0 ±1 dB | -0.03 dB | -0.09 dB (ff_hot) |
| peaking, 16 codes | at most 0.5 dB | 0.006 dB | 0.006 dB |
| DC gain over mismatch, mean ± 3 sigma | 0 ±1 dB | -1.38 dB (missed) | tt only |
| THD, 100 mVpp at 100 Hz, code 8 | at most -40 dB | -49.0 dB | -42.2 dB (ss_cold) |
| THD over 10 mismatch samples | at most -40 dB | -40.8 dB worst | tt only |
| input noise, 5 to 500 Hz | at most 200 µVrms | 124 µVrms | 133 µVrms (ff_hot) |
| power at code 15 | at most 2.5 µW | 2.38 µW | tt only |
| 8 kHz rejection against 100 Hz | at least 30 dB | 39.1 dB | 35.9 dB (ff_hot) |
| start-up, 10 µs and 1 ms ramps | at most 5 ms | 2.09 ms | 4.12 ms (ss_cold) |
| common-mode step overshoot | at most 20% | 3.9% | 10.5% (ss_cold) |
| output offset sigma (stretch) | at most 5 mV | 5.6 mV (missed) | tt only |

Everything that is not met or not built yet is listed, with its figure or reason, in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`). It reads `signoff/mahogany.toml`, which includes the locked limits in `signoff/mahogany.limits.toml`, runs every bench at the five corners and the mismatch samples, and checks the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The project also needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (the CI script installs them in a virtual environment).

| Command | What it does |
|---|---|
| `make sim` | runs the `ac`, `thd` and `function` benches at tt and prints their figures |
| `make test` | runs the pytest suite and then `signoff run signoff/mahogany.toml`, as CI does |
| `make rules` | measures the latch-up tie distance (LU.b) and the wide-metal spacing of the drawn `gm` cell in `build/gm/gm.gds` |

CI runs `.ci/run`, which installs what it uses and calls `make test`. On the 8-core machine the whole `.ci/run` of commit 8ae9fb0 took 290 s, of which the specification rows took 190 s and the two planted faults 92 s.

## Repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written ngspice subcircuit a file: `gm`, `bias`, `dac` and the top level `biquad` |
| `benches/` | plain ngspice decks, one a bench, and `measure.py` for the transient figures |
| `benches/block/` | block benches of `gm`, `bias` and `dac` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `layout/` | `rules.py`, our own measurement of LU.b and the wide-metal spacing rules on a GDS cell |
| `tests/` | pytest for `measure.py` and `rules.py`, their test inputs in `cases/`, and the planted faults in `faults/` |
| `doc/` | the design review table and design notes |
