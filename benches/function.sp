mahogany-biquad function bench, from power-up, code 8, 100 Hz and 8 kHz
.include $ROOT/design/biquad.sp
.param code=8 ramp=10u

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* source and load
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 dc 0.35 sin(0.35 10m 100)
vinn inn_src 0 dc 0.35 sin(0.35 -10m 100)
vinp2 inp_tone inp_src dc 0 sin(0 10m 8k)
vinn2 inn_tone inn_src dc 0 sin(0 -10m 8k)
rinp inp_tone inp 10k
rinn inn_tone inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* code pins
vcode3 code3_src 0 pwl(0 0 {ramp} {vdd*floor(code/8)})
vcode2 code2_src 0 pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vcode1 code1_src 0 pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vcode0 code0_src 0 pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

.save v(outp) v(outn)
.control
tran 4u 15m 0 4u uic
let vout = v(outp)-v(outn)
wrdata function.txt vout
.endc
.end
