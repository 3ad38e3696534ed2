# Loop stability

Every feedback loop inside the blocks is probed with a loop-gain bench. Every one keeps at least 59° of phase margin at the five corners on the schematic, and at least 51° on the extracted cells, where the reference's diode loop at ff_hot is the lowest. This note explains the probe, gives the table and tells the story of the I2 sink line, whose margin was about one degree until its follower got a bypass capacitor.

## Probe

`benches/loop_gain.py` breaks a loop at one node of one cell inside the whole filter at its operating point. The devices that receive the node (the follower's gate and the bypass capacitor's plate, for example) move to a copy of the node, a zero-volt source joins the two, and a current source injects into the node. Two `.ac` runs, one injecting through the voltage source and one through the current source, give Middlebrook's loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), which does not depend on the impedances on either side of the break. The receivers are found by model and nets rather than by name, so the same bench probes the extracted cell, whose devices are renumbered and split into fingers. A gm loop is probed in gm3, whose outputs are the filter's, at codes 0 and 15.

The bench runs outside CI:

```
make loops
```

which is `signoff sim loops/loops.toml loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on the extracted `gm`, and with `--schematic` on the schematics.

## Loop table

| Loop | Cell | Broken at | Receivers |
|---|---|---|---|
| I2 sink line | gm | `dr` | follower `xrf` gate, bypass `xcrp` |
| M2 diode loop | gm | `d2p` | follower `xm4p` gate, bypass `xcbp` |
| M7 diode loop | gm | `d7p` | follower `xm5p` gate, bypass `xcdp` |
| Common-mode feedback | gm | `cmg` | output loads `xlp`, `xln`, compensation `xccp`, `xccn` |
| Reference diode loop | bias | `vbn` | `xna`, `xnb` |

Phase margin in degrees at code 0 / code 15, with the crossover at code 0, on the schematic (`signoff sim loops/loops.toml loops --schematic` of commit 8a37391):

| Corner | Sink line | M2 diode | M7 diode | CMFB | Reference |
|---|---|---|---|---|---|
| tt | 77.6 / 77.4 (18.2 kHz) | 71.8 / 68.4 (160 kHz) | 73.9 / 66.4 (12.4 kHz) | 75.4 / 88.4 (1.09 kHz) | 79.0 (58.3 kHz) |
| ss_cold | 79.0 / 78.7 (18.2 kHz) | 72.9 / 69.4 (157 kHz) | 68.1 / 62.3 (12.8 kHz) | 73.2 / 88.2 (1.12 kHz) | 92.0 (56.0 kHz) |
| ss_hot | 78.6 / 78.5 (15.9 kHz) | 72.3 / 69.0 (141 kHz) | 100.4 / 77.0 (8.2 kHz) | 76.3 / 88.4 (0.97 kHz) | 83.1 (50.0 kHz) |
| ff_cold | 76.6 / 76.4 (20.7 kHz) | 71.3 / 67.9 (179 kHz) | 64.0 / 59.1 (14.2 kHz) | 72.6 / 88.1 (1.35 kHz) | 75.1 (66.2 kHz) |
| ff_hot | 78.1 / 77.7 (17.6 kHz) | 71.0 / 67.7 (157 kHz) | 118.8 / 73.7 (3.7 kHz) | 76.8 / 88.2 (1.18 kHz) | 66.9 (24.4 kHz) |

The reference does not depend on the code, so only its code-0 figure is given. On the extracted `gm`, with bias and dac as schematics, the same bench of the same commit gave:

| Corner | Sink line | M2 diode | M7 diode | CMFB | Reference (schematic) |
|---|---|---|---|---|---|
| tt | 75.6 / 75.1 (14.3 kHz) | 74.4 / 70.8 (125 kHz) | 72.2 / 65.3 (10.5 kHz) | 75.7 / 89.3 (1.09 kHz) | 83.2 (48.8 kHz) |
| ss_cold | 76.8 / 76.3 (13.9 kHz) | 75.3 / 71.7 (121 kHz) | 67.9 / 62.7 (10.6 kHz) | 73.4 / 89.0 (1.11 kHz) | 94.9 (45.9 kHz) |
| ss_hot | 76.6 / 76.4 (12.6 kHz) | 74.9 / 71.4 (111 kHz) | 93.9 / 73.2 (7.7 kHz) | 76.7 / 89.2 (0.97 kHz) | 86.5 (42.1 kHz) |
| ff_cold | 74.2 / 73.6 (15.8 kHz) | 73.9 / 70.2 (139 kHz) | 63.2 / 58.5 (11.9 kHz) | 72.7 / 89.2 (1.35 kHz) | 79.8 (55.3 kHz) |
| ff_hot | 75.8 / 75.4 (14.2 kHz) | 73.5 / 70.0 (124 kHz) | 116.2 / 73.3 (3.4 kHz) | 77.1 / 89.3 (1.18 kHz) | 69.4 (21.8 kHz) |

The reference column of this run is the bias schematic inside a filter of extracted transconductors. With the bias cell drawn as well, the reference loop alone (`benches/loop_gain.py reference` through a scratch configuration that includes `signoff/mahogany.toml`, commit dbcf964) gives:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin | 58.2° | 71.0° | 61.0° | 55.8° | 51.5° |
| Crossover | 24.6 kHz | 29.5 kHz | 22.5 kHz | 26.5 kHz | 12.0 kHz |

The drawn cell's wiring on `vbn` and the filter's gate lines move the loop's second pole down. The margin still holds 50°, and the reference settles within the start-up row's time (`bias_startup` and `startup`).

The DAC has no linear loop. Its I1 and I2 diodes close only a local loop each, and the Schmitt trigger on each code pin is positive feedback by design.

## The I2 sink line

The sink line sets the gate line `vn2` of every M7 sink from the replica stack `xr2a` to `xr2d` (I2/4) through `xrd`/`xrdb`. The loop runs from `dr` through the follower `xrf` to `vn2` and back through `xrd` to `dr`. `dr` is a high-impedance drain node, which sets the crossover near 18 kHz. The follower drives the gates of every sink on `vn2`, which puts a second pole close to that crossover, so the line kept about one degree of margin (0.4 to 1.2° with the probe) and rang at 55 to 70 kHz after a 10 mV supply kick, with a decay time constant of 0.25 to 0.45 ms. It is common to both sides of the cell, so the differential and `vcm` steps of `gm_step` never excited it, and gear integration at 2 µs steps in the filter benches damped it to a slow mode of about 5 ms period (the note on DC gain over mismatch).

The fix is the bypass capacitor that the other two level-shift followers already have, `xcrp` from `dr` to `vn2`, which shorts the follower above a few kilohertz. At 28 µm the margin was 66° at tt on the schematic, and at 40 µm it is 76 to 79° at every corner. The M7 diode loop, at 43° at ff_cold with its 28 µm bypass, got the same treatment: its bypass went to 40 µm as well, which gives 59° or more.

The line is now watched in two places:

- `gm_step` steps `vb2` by 1 mV with the outputs held and writes the common-mode output current. The step reaches `d7p` through the M7 sources at once and through the sink line later, so the current makes one pulse, which the M7 diode loop settles within 100 µs. `measure.py` splits what follows into lobes about the final value and prints the ratio of successive lobes under `overshoot_pct`, which is the overshoot that a second-order loop of the same damping shows to a step, so `gm_stability` judges it. The bench integrates with gear at 0.1 µs steps, under a hundredth of the ring's period, so the ring is not damped by the integrator. On the extracted cell the figure is 0 at every corner (no ring lasts past 100 µs), and without `xcrp` it is 80 to 95% (the planted fault `gm_sink_bypass_missing`).
- `supplykick` kicks the filter's supply by 10 mV and reads the peak-to-peak of the n1 and output common modes and of the differential output 1.0 to 1.4 ms later, with the trapezoidal rule at 0.5 µs steps. A ring that lasts fails the row `ring_after_kick` (0.1 mV). The design gives 4 to 17 µV, which is the tail of the common-mode settling.

The sink sizes that oscillated on the schematic (w=4u l=80u, without `xcrp`) ring but decay on the extracted cell. We have not split which of the extracted parasitics damps it. The row's value then is 0.021 mV at ss_hot, against 9.1 mV on the schematic. That case therefore cannot be the planted fault of a row on the extracted filter. The planted fault `gm_cmfb_caps_missing` leaves out the CMFB compensation capacitors instead, and the filter then oscillates with 2.7 to 6.8 mV peak to peak at tt, ss_hot and ff_cold.
