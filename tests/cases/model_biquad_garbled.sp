* a filter with an instance line that can't be read
.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0
xgm1 vdd vss inp inn outp outn vcm vbp vbn vb1 vb2 gm
xcf1 outp outn cap_cmim w=10u l=
.ends biquad
