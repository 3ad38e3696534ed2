# Chopping the replica

## What failed

The first version of `tune` changed the chopper halfway through the integration, with Ct connected throughout (15 pF then, 102 periods, code 8, tt, never committed). The chopped ramp ended at 56.2 mV, against 67.2 mV for the plain one, 16% low. Two effects took the charge.

- The replica's own output capacitance, about 1 pF on each output, held ±Vo/2 when the output chopper crossed it over to the other plates of Ct. Vo fell from 33.2 to 30.9 mV at that instant (7%).
- Reversing the input is a large step for the cell. Its output current fell from 10.5 nA to 1.5 nA within 5 µs, was back after 30 µs, overshot by 11% at 50 µs and settled after about 150 µs, and Ct integrated all of it. That settling depends on the code and the corner, so no count N could take it in.

## Fix

`tune` has a `hold` input. While it is high, the output chopper is open, so Ct floats, and a switch shorts the replica's outputs, so that its current has a path and its outputs stay at the common mode. The chopper changes inside the hold, and the replica settles for 256 periods before Ct is connected again. The hold is not counted into the integration. The output switches open before the short closes and the short opens before they close, because the short's gate is a NOR of both output phases and the inverted hold, so Ct is never shorted.

A trial is then: `rst` falls, N/2 periods, `hold` rises, `chop` changes, 256 periods, `hold` falls, N/2 periods, compare.

With the hold and Ct at 20 pF, the chopped ramp is 1.5% under the plain one at tt. What is left is the charge that the shorted outputs take from Ct when they meet it again, which is a ratio of capacitors. Over three mismatch draws at tt, the offset between the chopper states moved the plain ramp by up to 2%, while the chopped ramp stayed at -4.53% ± 0.02% against Gm·Vt/(2·Ct) (see the note on the tuning replica).
