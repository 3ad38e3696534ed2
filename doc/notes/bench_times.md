# Bench run times

Each bench was run once at tt with `signoff sim signoff/mahogany.toml BENCH --corner tt --samples 0`, eight such runs sharing the eight cores of the machine, so the times are wall-clock under load. The sampled rows were run the same way without `--samples 0`, which simulates all samples of the row.

| Bench | Analysis | Time at tt (s) |
|---|---|---|
| ac | `.op`, `.ac` at code 8 | 18 |
| ac, 20 mismatch samples | | 44 |
| codes | `.op`, `.ac` at 16 codes | 106 |
| drift | `.op`, `.ac` at six temperatures | 54 |
| thd | transient from `.op`, 12 ms at 10 µs | 46 |
| thd, 10 mismatch samples | | 65 |
| noise | `.noise`, 5 to 500 Hz | 19 |
| power | transient from power-up, 10 ms at 5 µs | 57 |
| function | transient from power-up, 15 ms at 4 µs | 67 |
| startup | two transients from power-up, 10 ms each | 79 |
| cmstep | two transients from `.op`, 4 ms at 2 µs | 76 |
| offset | `.op` | 5 |
| offset, 20 mismatch samples | | 30 |
| gm_dc, bias_op, dac_codes | `.op` and DC sweeps of one block | 3 to 7 |

The thd bench at ss_cold took 12 s when run with fewer jobs beside it. All 68 runs of the sweep (every bench at every corner plus the three sampled rows) took 1,750 s of run time in total, so a whole `signoff run` on eight cores is expected to stay well inside the 20 minutes that the plan allows, even with the two planted faults, which rerun codes and ac at every corner.
