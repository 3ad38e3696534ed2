mahogany-biquad overdrive bench, 100 mVpp at 100 Hz raised to 1 Vpp for three periods, code 8
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param code=8 burst=225m

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}

* reference branches, read from copies outside the bias cell
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

* source and load
* The burst adds 225 mV a side from 5 ms, and an equal source of opposite sign takes it away
* at 35 ms. Both start at zero crossings, in phase with the 25 mV tone.
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 dc 0.35 sin(0.35 25m 100)
vinn inn_src 0 dc 0.35 sin(0.35 -25m 100)
vburstp inp_burst inp_src dc 0 sin(0 {burst} 100 5m 0 180)
vburstn inn_burst inn_src dc 0 sin(0 {-burst} 100 5m 0 180)
vendp inp_end inp_burst dc 0 sin(0 {-burst} 100 35m 0 180)
vendn inn_end inn_burst dc 0 sin(0 {burst} 100 35m 0 180)
rinp inp_end inp 10k
rinn inn_end inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* code pins
vcode3 code3_src 0 {vdd*floor(code/8)}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

.save v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(vcm)
.control
op
let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
echo "iref_na = $&iref_na"
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"

* overdrive
tran 10u 50m 0 10u
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"
let vout = v(outp)-v(outn)
let n1_cm = (v(xdut.n1p)+v(xdut.n1n))/2
let out_cm = (v(outp)+v(outn))/2
wrdata overdrive.txt vout n1_cm out_cm v(vcm)

* reference without the burst
* The recovery is read against a second run of the same deck without the burst, rather than
* against the periods before it, because any start-up transient or slow drift of the bias
* lines then cancels exactly and only the effect of the burst remains.
alterparam burst=0
reset
tran 10u 50m 0 10u
let vout = v(outp)-v(outn)
wrdata reference.txt vout
.endc
.end
