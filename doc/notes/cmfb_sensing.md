# Common-mode sensing and distortion

## What failed

With the first transconductor in the filter, THD at 100 Hz, 100 mVpp and code 8 was -34 dB at tt, against a limit of -40 dB. The cell alone was linear to 0.4% at 50 mV. A DC sweep of the whole filter showed a 7% compression at 50 mV and an output common mode that rose by 5.7 mV with the signal.

Two things combined. The CMFB pairs had a degeneration device with its gate at `vcm`, so a pair answered +x and -x differently, and a differential swing read as a common-mode error. The input degeneration of every cell also has its gate at `vcm`, so its conductance, and with it Gm, follows the input common mode relative to `vcm`. The feedback cell gm4 reads the filter output, so its Gm moved with the square of the signal, and that did not cancel against gm1.

## Fix

Each CMFB pair's degeneration is split in two halves, and each half's gate follows the input beside it (the output on one half and `vcm` on the other). A pair is then symmetric when its inputs are exchanged, so a balanced swing no longer shifts the common mode (0.25 mV at 50 mV). THD went to -60 dB at tt.

Two other attempts are worth recording. Removing the CMFB degeneration also fixed the distortion, but the faster loop oscillated at code 0 with the 1 pF Miller capacitors, and a larger Miller capacitor made it worse. Tying the input degeneration gates to the inputs themselves made the DC transfer linear, but the cell alone compressed by 14% at 50 mV and THD at 100 Hz was -32 dB.
