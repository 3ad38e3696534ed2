* a filter with a capacitor kind the model does not know
.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0
xgm1 vdd vss inp inn outp outn vcm vbp vbn vb1 vb2 gm
xcf1 outp outn cap_cmim w=10u l=10u
xcrf outp vss cap_rfcmim w=10u l=10u wfeed=1u
.ends biquad
