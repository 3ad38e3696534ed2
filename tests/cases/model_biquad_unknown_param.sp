* a capacitor side that names a parameter the file does not give
.param side=10u
.subckt biquad vdd vss inp inn outp outn vcm code3 code2 code1 code0
xcf1 outp outn cap_cmim w={side} l={length}
.ends biquad
