# Tuning replica

The tuning loop measures the filter's Gm/C against the reference clock with one more `gm` cell, the replica. The replica integrates a small DC voltage Vt onto a capacitor Ct for a counted number of clock periods, and the comparator then asks whether the integrator output has passed a threshold Vth. The block `tune` holds the replica, Ct and its reset switch, the switches that connect the replica to the filter's bias lines, the input and output choppers with their hold, and the `rppd` divider that makes Vt and Vth from one current.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vcm` | in | the filter's common-mode reference, also the divider's midpoint |
| `vbp`, `vbn` | in | the filter's unit gate lines from `bias` |
| `vb1`, `vb2` | in | the filter's I1 and I2 lines from `dac` |
| `en` | in, CMOS | high connects the replica to the shared lines, low switches the block off |
| `rst` | in, CMOS | high shorts Ct |
| `chop` | in, CMOS | chopper state, low direct and high crossed |
| `hold` | in, CMOS | high lets Ct float and shorts the replica's outputs |
| `vop`, `von` | out | integrator output, to the comparator |
| `vthp`, `vthn` | out | threshold Vth, to the comparator |

Every control input drives one inverter. `vthp` and `vthn` each see about 650 kΩ of `rppd` to `vcm` at tt, so the comparator's kickback on them recovers with that resistance and its input capacitance.

## Operation

While `en` is low, the replica's own side of `vbp`, `vb1` and `vb2` is pulled to `vdd`, its `vbn` to `vss`, its `vcm` to `vdd` and its outputs to `vss`. The shared lines see only an off switch, which leaks at most 52 pA into them at ff_hot. The divider's current comes from the replica's side of the lines, so it stops as well, and its sink is opened so that it does not drain `vcm`.

A search raises `en` and waits 1.5 ms before the first trial. The replica starts from the rails and comes within 0.1% of its current about 0.8 ms after `en` at ss_cold, and sooner at tt. A trial then runs in periods of the 1.024 MHz reference:

1. `rst` is high, so Ct is shorted and the replica's output current flows through the reset switch.
2. `rst` falls, and Ct integrates for N/2 periods with `chop` low.
3. `hold` rises. Ct floats, the replica's outputs are shorted, and `chop` is changed while `hold` is high. The replica settles in its new state for 256 periods.
4. `hold` falls, and Ct integrates for N/2 more periods.
5. The comparator reads `vop - von` against `vthp - vthn`, and `rst` rises again.

The hold does not count towards the integration, so the integration time stays exactly N/f_ref. After the chopper changes, the replica's output current at tt falls to nearly zero within 5 µs, is back at its value after 30 µs, overshoots by 11% at 50 µs and settles after about 150 µs. At ss_cold it is within 0.03% after 240 µs. The note on chopping the replica explains why the hold is needed.

## Integration relation

`gm_dc` defines Gm as the differential output current over the differential input voltage, so each output of the replica carries Gm·Vt/2. Ct sits across the two outputs, so

Vo(t) = Gm·Vt·t / (2·Ct)

The architecture writes Vo = Gm·Vt·T/Ct, which counts Gm per output. The filter's floating C1 and C2 are counted in the same way, since its cutoff is Gm/(2·√(C1'C2')) (about 740 Hz with 463 nS and the capacitors of `biquad`), so the factor 2 cancels in the ratio Ct/√(C1'C2') that the loop relies on. Because Vth = 2·Vt, the comparator trips once Gm·T = 4·Ct'.

Ct' is a little larger than the kit's Ct. The replica's own output capacitance (its CMFB capacitors and gates) adds about 0.6 pF across Ct, and when the hold ends, the shorted outputs take about 1.5% of the charge on Ct. Together they put the chopped ramp 4.4% to 4.7% under Gm·Vt/(2·Ct) at the three corners run, so Ct' is about Ct/0.955. As an example, at code 8 and tt the count would be T = 4 × 20.95 pF / 451 nS = 186 µs, or 190 periods.

The replica's Gm is the secant Gm at Vt (2·I/Vt), while the filter works on the small-signal Gm. At tt the replica gives 451.4 nS, and `gm_dc` gives 463.4 nS (`signoff sim signoff/mahogany.toml gm_dc --corner tt --samples 0 -j 1`, at a02d50c). The 2.6% between them is the cell's compression at 50 mV (`gm_lin_pct` is 92.4% there), and the loop's budget must carry how much it changes with corner and code.

## Divider

Twenty PMOS units on the replica's `vbp` feed the top of a string of eight `rppd` bars (w=0.5u, l=340u), and twenty NMOS units on its `vbn` drain the bottom. The current is 2.5 Iref, 80 nA at tt. Vt is taken across the middle four bars and Vth across all eight, so Vth/Vt is a ratio of identical bars. The midpoint sits on `vcm` and carries only the difference between the two sources. Vt follows the reference, so it is PTAT, as is the cell's linear range.

## Results

The figures are from `signoff sim signoff/mahogany.toml tune_ramp --corner C --samples 0 -j 1` at code 8, tt at 4cad27b and ss_cold and ff_hot at 3bb4c4c, which has the same netlists. The bench starts from a 10 µs supply ramp, holds `en` low until 3 ms, and runs one plain integration of 102 periods and one chopped one (51 periods, a hold of 256 periods with the chopper change, 51 periods). The predicted slope takes the replica's output current, averaged over both chopper states, and the kit's value of Ct.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reference current Iref (nA) | 31.97 | 21.14 | 44.29 |
| Ct, the kit's value (pF) | 20.00 | 21.99 | 18.01 |
| Vt (mV) | 51.65 | 39.10 | 63.62 |
| Vth (mV) | 103.30 | 78.20 | 127.25 |
| Vth/Vt | 2.0000 | 2.0000 | 2.0001 |
| Replica output current (nA) | 11.66 | 8.04 | 15.35 |
| Gm = 2·I/Vt (nS) | 451.4 | 411.2 | 482.6 |
| Predicted slope Gm·Vt/(2·Ct) (V/ms) | 0.5828 | 0.3655 | 0.8526 |
| Plain ramp (V/ms) | 0.5650 | 0.3549 | 0.8254 |
| Chopped ramp (V/ms) | 0.5563 | 0.3496 | 0.8123 |
| Plain ramp against the prediction | -3.05% | -2.89% | -3.19% |
| Chopped ramp against the prediction (row `tune_ramp`, ±5% at tt) | -4.55% | -4.37% | -4.73% |
| Offset between the chopper states | 0.00% | 0.00% | 0.00% |
| Idle supply current, 2.5 to 2.95 ms (row `tune_idle`, 2 nA at tt) | 0.83 nA | 0.11 nA | 20.9 nA |
| Idle supply current, 0.9 to 1 ms after the search | 1.28 nA | 0.39 nA | 20.9 nA |
| Largest leakage of an off pass switch into a shared line | 0.9 pA | 0.3 fA | 52 pA |

Nominal devices have no offset to remove, so the chopper was also run with the kit's MOS mismatch library (`mos_tt_mismatch`) and seeds 1 to 3, on the netlist of the tt run above and outside `signoff`. The offset between the two chopper states moved the plain ramp, but the chopped one stayed within 0.03% of its nominal error.

| Seed | Offset between the states | Plain ramp | Chopped ramp |
|---|---|---|---|
| 1 | 0.51% | -2.54% | -4.53% |
| 2 | -2.10% | -5.10% | -4.55% |
| 3 | -1.29% | -4.28% | -4.52% |

## Idle current

The idle replica draws 0.83 nA at tt and 21 nA at ff_hot. Its long NMOS devices still conduct at VGS = 0 (a unit sink on `vbn` leaks about 80 pA at tt and 1 to 2 nA at ff_hot), and nothing outside the cell can turn them further off. A supply switch would have to be as wide as the devices it cuts off, and a drop of 1 mV across it would already move the replica's tails by 3%. The power row is at tt, where the 2 nA of the row is under 3% of the margin at code 15. The note on the idle state of the replica gives the attempts.
