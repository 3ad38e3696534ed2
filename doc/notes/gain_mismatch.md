# DC gain over mismatch

The specification holds the DC gain at code 8 within 0 ±1 dB as mean ± 3 sigma over mismatch (20 samples at tt). Because the DC gain is G1/G4, it rests on how well two separate cells match, and the first mismatch run showed a sigma of 3.19 dB.

## Attempts

| # | Change | Sigma of DC gain | Mean ± 3 sigma |
|---|---|---|---|
| 0 | first filter, degeneration gate on `vcm` | 3.19 dB | ±9.6 dB |
| 1 | degeneration gate from a replica of the input device | 1.07 dB | ±3.3 dB |
| 2 | M7 sink reference enlarged (w=0.5u l=10u to w=2u l=40u, sinks to w=8u l=40u) | 0.42 dB | -1.38 dB |
| 3 | M2/M3 lower devices, M6/M7 and the I1/I2 copies at four times the area | 0.39 dB | -1.30 dB |

Each figure is from `signoff sim signoff/mahogany.toml ac --corner tt` with its 20 mismatch samples.

The first cause was the input degeneration. Its gate sat on `vcm`, so its conductance, and Gm with it, changed exponentially with the input common mode relative to `vcm`. A mismatch sample whose CMFB left the output common mode 46 mV low gave gm4 a Gm far from gm1's. A scaled copy of the input device now hangs from the degeneration midpoint and biases the gate at the input common mode, which cut the sensitivity of Gm to the input common mode from a factor of 2.6 to ±1.4% over ±50 mV.

The second cause was the M7 sink line. M6 carries I1 + I2 less the M7 sink, so any error between the I2 copy and the sink goes straight into K. The line's lower device was 5 µm², and it now has 80 µm².

The third attempt bought little and broke other things. K(0) fell to 0.04, the loop's smallest VDS at ff_hot fell to 94 mV, and the common-mode step at ss_cold overshot by 29%. It was reverted.

## Where it stands

The row is still missed at -1.38 dB. What is left comes from several devices of similar weight (M2/M3, M6/M7, the I1 and I2 copies and the sinks, each about 1 to 1.6% of K), so the next step is a matching budget per device with the capacitance and headroom it costs, not a blanket increase in area.
