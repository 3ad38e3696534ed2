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

All three cells are drawn (`gm`, `bias` and `dac`), and every filter row runs on their extracted netlists. The filter capacitors and the top level remain schematic. The datasheet, `doc/datasheet.md`, describes the filter for an integrator, with every row, the dynamic range at each code, the special cases and the plots.

The figures below are the datasheet's, from `signoff run signoff/mahogany.toml -j 4` of commit a02d50c, whose verdict was SIGNOFF PASS (all 36 rows met, 4 of 4 planted faults caught). `gm_stability` is from `signoff run signoff/gm.toml -j 2` of commit 7822df4 (SIGNOFF PASS, both planted faults caught), whose `gm` cell is that of a02d50c, on the extracted cell alone.

| Row | Specification | tt | Worst corner |
|---|---|---|---|
| cutoff at code 8 | within ±30% of tt | 739 Hz | 0.822 (ss_cold) and 1.195 (ff_hot) of tt |
| cutoff drift, -40 to 85 °C, code 8 | ±8% (stretch ±4%) | 0.91% | tt only |
| lowest cutoff over the codes | at most 100 Hz | 79 Hz | 98 Hz (ff_hot) |
| highest cutoff over the codes | at least 1 kHz | 1310 Hz | 1053 Hz (ss_hot) |
| DC gain, 16 codes | 0 ±1 dB | -0.030 dB | -0.057 dB (ff_hot) |
| peaking, 16 codes | at most 0.5 dB | 0.016 dB | 0.024 dB (ff_hot) |
| DC gain over 20 mismatch samples, mean ± 3 sigma | 0 ±1 dB | -0.46 to +0.64 dB | tt only |
| THD, 100 mVpp at 100 Hz, code 8 | at most -40 dB | -48.2 dB | -41.9 dB (ss_cold) |
| THD over 10 mismatch samples | at most -40 dB | -40.01 dB worst | tt only |
| input noise, 5 to 500 Hz | at most 200 µVrms | 116 µVrms | 125 µVrms (ss_hot) |
| power at code 15 | at most 2.5 µW | 2.41 µW | tt only |
| 8 kHz rejection against 100 Hz, from power-up | at least 30 dB | 42.1 dB | 38.1 dB (ff_cold) |
| start-up, 10 µs and 1 ms ramps | at most 5 ms | 1.77 ms | 3.12 ms (ss_cold) |
| common-mode step overshoot | at most 20% | 0.58% | 2.16% (ss_cold) |
| output offset sigma (stretch) | at most 5 mV | 4.999 mV | tt only |
| `gm_stability`, extracted cell alone, codes 0 and 15 | at most 20% | 6.8% | 9.0% (ff_cold) |
| model cutoff against the transistors, code 8 | at most 3% | 0.20% | 0.46% (ff_cold) |

Rows of the project's own, with the same netlists: smallest branch at code 0 2.20 nA (ss_cold, at least 2), loop headroom 168 mV (ff_hot, at least 124), output conductance 0.37% of Gm (ss_cold, at most 0.5%), reference branch ratio 0.933 to 0.995 in every `.op`-based bench (0.8 to 1.25), code change 8 to 0 with 1 µs and 10 µs pin edges 0.27 mV of glitch at worst (ff_hot, at most 2 mV), ring after a 10 mV supply step 0.018 mV (ss_hot, at most 0.1 mV), smallest dynamic range of the model over the 16 codes 50.3 dB (ff_cold, at least 48). After three periods of 1 Vpp differential at 100 Hz, code 8, the output returns to within 0.5 mV of the undisturbed run in 1.19 to 2.31 ms (ss_hot, at most 3 ms), and the common modes are then within 2.39 mV of `vcm` (ff_hot, at most 5 mV). At the nine crossings of the specification's ranges outside the five corners (`make crossings` of a02d50c), every row that the crossing benches print holds, and the code-8 cutoff lies between 0.746 (sf_hot) and 1.289 (fs_hot) of tt; see the note on the crossings.

The cells are drawn by `layout/gm.py`, `layout/bias.py` and `layout/dac.py` from the kit's PCells (`doc/gm_layout.png`, `doc/bias_layout.png`, `doc/dac_layout.png`). At commit a02d50c their scripts print 230.4 × 174.2 µm for `gm` (40,136 µm²), 344.2 × 62.9 µm for `bias` (21,641 µm²) and 129.2 × 130.8 µm for `dac` (16,906 µm²).

Everything that is not met or not built yet is listed, with its figure or reason, in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. There are four configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/gm.toml` | analog | the drawn `gm` cell: DRC, LVS, extraction, and the row `gm_stability` on the extracted cell at the five corners (the diode loops, the CMFB and the ring of the I2 sink line); two planted faults |
| `signoff/bias.toml` | analog | the drawn `bias` cell: DRC, LVS, extraction, and its start-up from a 10 µs and a 1 ms supply ramp |
| `signoff/dac.toml` | analog | the drawn `dac` cell: DRC, LVS, extraction, I1/I2 at code 8 and I1 rising at every code |
| `signoff/mahogany.toml` | models | every locked row of the filter at the five corners and over mismatch, the project's own rows, and the planted circuit faults, on the extracted cells; the first rows of the tuning loop's blocks at tt (the replica's ramp and idle current, the logic's testbench, its timing, routing and idle power) |

`signoff/gm.toml` and `signoff/mahogany.toml` include their locked limits files (`signoff/gm.limits.toml`, `signoff/mahogany.limits.toml`), which are never edited. The rows of `bias.toml` and `dac.toml` are the project's own.

The project also needs ngspice, KLayout's Python module in `$PYTHON_EXE` (for the layout script), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (the CI script installs them in a virtual environment).

| Command | What it does |
|---|---|
| `make sim` | draws the cells if their GDS files are missing, then runs the `ac`, `thd` and `function` benches at tt, on the extracted cells and without mismatch samples, and prints their figures |
| `make test` | prints `signoff/pending`, runs the pytest suite, draws the cells, measures their rules and runs `signoff run` on the four configurations, as CI does |
| `make gds` | draws `gm`, `bias` and `dac` from the kit's PCells into `build/CELL/CELL.gds` |
| `make rules` | measures the latch-up tie distance (LU.b) and the wide-metal spacing of the three cells |
| `make blocks` | runs the block benches `gm_dc`, `bias_op` and `dac_codes` at tt |
| `make crossings` | runs the block benches, `ac` and `codestep` at the nine crossings of the note on the crossings (outside CI) |
| `make loops` | runs the loop-gain probe of every loop at the five corners, extracted and schematic (outside CI, the note on loop stability) |
| `make plots` | draws the datasheet plots into `doc/` from `build/signoff/mahogany/spec`; `doc/plots.py FOLDER` reads another spec folder |
| `make layout-plots` | draws the pictures of the three cells into `doc/` |

CI runs `.ci/run`, which installs what it uses, calls `make test` and prints its own CPU time at the end. Each bench's run time is in the note on bench run times.

## Repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written ngspice subcircuit a file: `gm`, `bias`, `dac` and the top level `biquad`, and `tune`, the replica integrator of the tuning loop |
| `rtl/` | the tuning loop's logic `tune_ctrl.sv`, its Icarus testbench, the generator of its count table and its OpenROAD flow (`rtl/flow/`) |
| `benches/` | plain ngspice decks, one a bench, `measure.py` for the transient figures, `loop_gain.py` for the loop gains, and `reference_replicas.sp`, the copies through which benches read the reference's branches |
| `benches/block/` | block benches of `gm`, `bias` and `dac` |
| `model/` | the Python model (`fit.py`, `biquad.py`), the ngspice runs it fits to (`spice.py` and its decks in `decks/`), and `bench.py`, the command bench `model` |
| `layout/` | `gm.py`, `bias.py` and `dac.py`, the scripts that draw the cells; `rules.py`, our own measurement of LU.b and the wide-metal spacing; `plot.py`, which draws the cell pictures |
| `signoff/` | the four configurations, the locked limits and `pending` |
| `crossings/` | the configuration of the crossing runs |
| `loops/` | the configuration of the loop-gain runs |
| `tests/` | pytest for `measure.py`, `rules.py`, `plots.py`, the model and the `gm_dc` replicas, their test inputs in `cases/`, and the planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, design notes, and `plots.py` with the datasheet plots it draws (`plots.txt` names the run they come from); the cell pictures are drawn by `layout/plot.py` |
