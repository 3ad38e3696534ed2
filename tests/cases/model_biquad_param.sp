* a small filter netlist whose capacitor sides come from file parameters
.param side=10u length=20u
.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0
xbias vdd vss vbp vbn bias
xgm1 vdd vss inp inn outp outn vcm vbp vbn vb1 vb2 gm
xcf1 outp outn cap_cmim w={side} l={length}
xw1 outp vss cparasitic c=1p
.ends biquad
