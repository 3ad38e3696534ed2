# Drawing the code DAC

`layout/dac.py` draws `dac` with the row, routing and spine code of `layout/gm.py`. The 23 unit sinks and the two bases on `vbn` form a 5 × 5 array with end dummies. Every code group and the I2 group share its centre, and the two bases sit either side of the middle unit. The two PMOS diodes sit whole, side by side, in one row above the array. The steering and dump switches take one row below it, and the four Schmitt drivers take two rows each, further down. The drawing reads the driver subcircuit as it stands, so a changed driver needs no change to the script as long as it holds only `sg13_lv_nmos` and `sg13_lv_pmos` on the contact grid.

## Diodes cut into fingers

The first drawing put the diodes in the array as well, cut into 2 µm fingers (four for the I1 diode of w=8u l=20u, two for the I2 diode of w=4u l=10u), in one row above the sinks and one below. The narrow-width shift of the PMOS threshold is large in this kit. A diode fed with 37 nA and a copy of the size used in `gm`, held at 0.6 V, gave these copy currents:

| Diode | Copy | tt | ss | ff |
|---|---|---|---|---|
| w=8u l=20u whole | w=8u l=20u | 1.002 | 1.002 | 1.002 |
| four of w=2u l=20u | w=8u l=20u | 0.900 | 0.921 | 0.866 |
| two of w=4u l=20u | w=8u l=20u | 0.960 | 0.967 | 0.948 |
| w=4u l=10u whole | w=4u l=10u | 1.004 | 1.003 | 1.005 |
| two of w=2u l=10u | w=4u l=10u | 0.942 | 0.956 | 0.919 |

Cut diodes would have taken about 10% off I1 and 6% off I2 in every transconductor, and K at code 8 would have dropped by about 4%. Each diode is now one device of its schematic size, so it keeps the finger width of its copies in `gm`. The price is that the two diodes no longer share a centroid. Their centres are about 16 µm apart, and a gradient across that distance is small next to the distance between the DAC and the transconductors, which no drawing of this cell can remove.

## A stale copy size in the bench

`dac_codes` read I1 through copies of w=4u l=10u, which was the I1 diode's size until it became w=8u l=20u along with the I1 copies in `gm`. On the schematic, `ratio8` read 1.041 at tt, outside the 1% of its row. The first drawing happened to read 0.997, because the cut diodes lost more on I1 than on I2. The bench's I1 copies are now w=8u l=20u, as in `gm`. Then `ratio8` is 0.9966 at tt on both the schematic and the extracted cell.

The bench also printed the leakage of the open steering switches at code 0 from the switches' device names. The extracted cell has other device names, so that figure is gone. The code-0 current is still seen in `c0_units`.

## Base switches

The switches of the two base devices were w=0.225u. The MOS PCell draws a finger under 0.3 µm without contacts unless its width is a multiple of 10 nm, so they are now w=0.23u. The switch is held on and carries 1.2 units, so the change moves nothing measurable.

## Results

On the extracted cell at commit 2f76a72 (`signoff sim signoff/dac.toml dac_codes --corner C --samples 0 -j 1`):

| Corner | `ratio8` | `i1_min_step` | I2 (nA) | supply at code 15 (nA) |
|---|---|---|---|---|
| tt | 0.9966 | 1.0651 | 39.54 | 111.7 |
| ss_cold | 0.9985 | 1.0647 | 27.46 | 76.0 |
| ss_hot | 0.9984 | 1.0646 | 42.67 | 118.0 |
| ff_cold | 0.9947 | 1.0657 | 34.22 | 99.9 |
| ff_hot | 0.9942 | 1.0652 | 53.35 | 171.4 |

The cell is 114.7 × 113.5 µm. DRC and LVS pass, and `layout/rules.py` finds no LU.b or wide-metal violation (the farthest N+ active lies 3.0 µm from a substrate tie).
