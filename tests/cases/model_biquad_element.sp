* a filter with a bare capacitor element
.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0
xgm1 vdd vss inp inn outp outn vcm vbp vbn vb1 vb2 gm
c1 outp outn 10p
.ends biquad
