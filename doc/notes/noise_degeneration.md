# Input noise against degeneration

With the input degeneration at 1+D of about 2.4 (halves of w=4.3u), the input-referred noise from 5 to 500 Hz was 206 µVrms at tt, over the 200 µVrms limit, while THD had 20 dB of margin. Noise referred to the input grows with the degeneration, because the degeneration lowers Gm and not the noise currents of the loop and output devices.

The degeneration halves were widened to w=6.5u, so 1+D is about 1.9 and Gm at code 8 rose from about 340 nS to about 420 nS. Every capacitor was scaled up by about 1.2 to keep the cutoff, and at tt the noise fell to 163 µVrms with THD at -50 dB. C1 and C2 now take about 95 pF of MIM (63,000 µm²), against 81 pF in the plan.

When the degeneration gate was later moved from `vcm` to a replica of the input device (see the note on DC gain over mismatch), the halves were widened again to w=9u to keep Gm near 450 nS. At tt the noise is now 124 µVrms and THD -49 dB, and the worst corners are 133 µVrms (ff_hot) and -42 dB (ss_cold).
