* Toy cells of the model tests with 100 pA of output offset current in gm

* Ideal transconductor: 10 nS times (code + 1) from vb1, 1 pF and 1 nS between the
* inputs, 2 pF and 1 nS between the outputs, and the white noise current of 10 MOhm
* carried into the outputs on top of that of rout.
.subckt gm vdd vss inp inn outp outn vcm vbp vbn vb1 vb2
cin inp inn 1p
rin inp inn 1g
bout outn outp i = 10n*(v(vb1)+1)*(v(inp)-v(inn))
rout outp outn 1g
cout outp outn 2p
rcmp outp vcm 1e13
rcmn outn vcm 1e13
rnoise hot 0 10meg
vnoise hot 0 0
fnoise outn outp vnoise 1
ioffset outn outp 100p
.ends gm

* Reference: ra and rb carry 30 nA each, rc 60 nA and rd 0.6 nA.
.subckt bias vdd vss vbp vbn
ra vdd vbp 40meg
rbp vbp vss 1
rb vdd vbn 40meg
rbn vbn vss 1
rc vdd vss 20meg
rd vdd vss 2g
.ends bias

* Code DAC: vb1 is the code in volts.
.subckt dac vdd vss vbn code3 code2 code1 code0 vb1 vb2
bvb1 vb1 vss v = (8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vdd)
rb2 vb2 vss 1meg
.ends dac
