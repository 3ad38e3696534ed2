# Input noise against degeneration

With the input degeneration at 1+D of about 2.4 (halves of w=4.3u), the input-referred noise from 5 to 500 Hz was 206 µVrms at tt, over the 200 µVrms limit, while THD had 20 dB of margin. Noise referred to the input grows with the degeneration, because the degeneration lowers Gm and not the noise currents of the loop and output devices.

The degeneration halves were widened to w=6.5u, so 1+D is about 1.9 and Gm at code 8 rose from about 340 nS to about 420 nS. Every capacitor was scaled up by about 1.2 to keep the cutoff, and at tt the noise fell to 163 µVrms with THD at -50 dB. C1 and C2 now take about 95 pF of MIM (63,000 µm²), against 81 pF in the plan.

When the degeneration gate was later moved from `vcm` to a replica of the input device (see the note on DC gain over mismatch), the halves were widened again to w=9u to keep Gm near 450 nS. At tt the noise is now 124 µVrms and THD -49 dB, and the worst corners are 133 µVrms (ff_hot) and -42 dB (ss_cold).

Raising the tail from 8.75 to 10.25 units for the branch floor (see the note on the translinear gain) left the degeneration halves at w=9u and moved Gm at code 8 only from 424 nS to 455 nS with the real bias cell, so the capacitors were scaled up by about 8% instead (C1 and C2 now take about 69,000 µm² of MIM). At ec0a45e the noise is 127 µVrms at tt and 137 µVrms at worst (ff_hot), and THD is -49.3 dB at tt and -42.9 dB at worst (ss_cold) (`noise` and `thd` at every corner).
