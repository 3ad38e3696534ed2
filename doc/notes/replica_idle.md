# Idle state of the replica

## What failed

Supply current. With only its gate lines pulled to their rails, the idle block drew 1.07 nA at tt and 23 nA at ff_hot in its operating point, and the divider's sink (20 units at VGS = 0) drew another 1.5 nA at tt out of `vcm`. The kit's long NMOS still conducts at VGS = 0 (about 80 pA for a unit at tt), so the replica's output branches and its CMFB kept running on leakage. After power-up or a search the current was far higher and fell slowly, from 20 nA 20 µs after power-up to 10 nA after 3 ms at tt, and 14 to 19 nA in the 0.3 ms after a search. The charge on the replica's internal nodes (its capacitors are 0.6 to 2.4 pF) drains only through such devices.

Gate current. The first pull switches were as long as the pass switches (l=4u). Each is on while idle and drew about 40 pA of gate current at tt.

Operating point at ss_cold. With the replica idle, `.op` failed gmin and source stepping at ss_cold. The transient operating point (8 ms, from the configuration's `optran`) then failed with "Timestep too small" on `xbias.fold` or passed, with nothing but the control statements of the deck changed. A bare `gm` with its lines on the rails fails gmin and source stepping in the same way, while the same deck with `en` high converges at once. Every node of a switched-off cell at -40 °C hangs on leakage.

Waking up. At ss_cold the replica's current starts to rise about 0.3 ms after `en` and comes within 0.1% after 0.8 ms. With the first reset release 0.5 ms after `en`, the two chopper states read 1.6% apart and the plain ramp was still slowing down.

## Fix

- The divider's sink has a stacked switch in its drain, which is open while idle.
- The replica's `vcm` goes through a stacked pass switch and is pulled to `vdd` while idle, and its outputs are pulled to `vss`. Its output branches and its CMFB then have no path. The idle current settles within 1 ms after power-up (0.83 nA at tt) and is down to 1.3 nA 1 ms after a search.
- The pulls to `vdd` are l=0.5u. The pass switches stay at l=4u, because an off pass switch leaks into a shared line.
- `tune_ramp` starts from a supply ramp with `uic`, as `startup` does, and reads the idle current from that transient. Any bench with an idle replica, or with the filter's lines pulled to their rails for power-down, will meet the same failed operating point at ss_cold.
- A search waits 1.5 ms after `en` before its first trial.

## Still open

At ff_hot the idle block still draws 21 nA, from the long NMOS devices inside `gm` at VGS = 0, which nothing outside the cell can turn further off. The row `tune_idle` judges tt only, as the power row does.
