* mahogany-biquad top level

* C2 half side, also read by the gm block bench for its load
.param c2_side=153.5u

.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0

* reference and code DAC
xbias vdd vss vbp vbn bias
xdac vdd vss vbn code3 code2 code1 code0 vb1 vb2 dac

* input, damping, integrator and feedback transconductors
xgm1 vdd vss inp inn n1p n1n vcm vbp vbn vb1 vb2 gm
xgm2 vdd vss n1p n1n n1n n1p vcm vbp vbn vb1 vb2 gm
xgm3 vdd vss n1p n1n outp outn vcm vbp vbn vb1 vb2 gm
xgm4 vdd vss outp outn n1n n1p vcm vbp vbn vb1 vb2 gm

* C1 and C2 are sized for about 730 Hz at code 8 with Gm near 450 nS, and C2 = 2 C1. The
* lowest code then stays under 100 Hz at ff_hot and the highest over 1 kHz at ss_hot.
* C1: floating halves in opposite directions plus the grounded share
xcf1a n1p n1n cap_cmim w=100.3u l=100.3u
xcf1b n1n n1p cap_cmim w=100.3u l=100.3u
xcg1p n1p vss cap_cmim w=81.6u l=81.6u
xcg1n n1n vss cap_cmim w=81.6u l=81.6u

* C2: floating halves; the 2 pF loads add per side
xcf2a outp outn cap_cmim w={c2_side} l={c2_side}
xcf2b outn outp cap_cmim w={c2_side} l={c2_side}

* wire loads
xwn1p n1p vss cparasitic c=40f
xwn1n n1n vss cparasitic c=40f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwvcm vcm vss cparasitic c=60f
.ends biquad
