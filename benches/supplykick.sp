mahogany-biquad supply kick bench, 10 mV step on vdd, code 8, late common-mode ring
.include $ROOT/design/biquad.sp
.param code=8

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 pwl(0 {vdd} 0.2m {vdd} 0.201m {vdd+0.01})

* source and load
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 0.35
vinn inn_src 0 0.35
rinp inp_src inp 10k
rinn inn_src inn 10k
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

.save v(outp) v(outn) v(xdut.n1p) v(xdut.n1n)
.control
* The trapezoidal rule with 0.5 us steps, because gear at 2 us steps damps a 60 kHz ring
* enough to hide it. A ring of the I2 sink line shows on every common mode.
option method=trap
tran 0.5u 1.6m 0 0.5u
let n1_cm = (v(xdut.n1p)+v(xdut.n1n))/2
let out_cm = (v(outp)+v(outn))/2
let vd = v(outp)-v(outn)
meas tran n1_high max n1_cm from=1.2m to=1.6m
meas tran n1_low min n1_cm from=1.2m to=1.6m
meas tran out_high max out_cm from=1.2m to=1.6m
meas tran out_low min out_cm from=1.2m to=1.6m
meas tran vd_high max vd from=1.2m to=1.6m
meas tran vd_low min vd from=1.2m to=1.6m
let ring_n1_mv = (n1_high-n1_low)*1e3
let ring_out_mv = (out_high-out_low)*1e3
let ring_diff_mv = (vd_high-vd_low)*1e3
echo "ring_mv = $&ring_n1_mv"
echo "ring_mv = $&ring_out_mv"
echo "ring_mv = $&ring_diff_mv"
.endc
.end
