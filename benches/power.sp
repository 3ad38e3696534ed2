mahogany-biquad power bench, from power-up, code 15
.include $ROOT/design/biquad.sp
.param code=15 ramp=10u
.csparam vdd={vdd}

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* source and load
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 dc 0.35 ac 0.5
vinn inn_src 0 dc 0.35 ac 0.5 180
rinp inp_src inp 10k
rinn inn_src inn 10k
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

.save i(vsup)
.control
tran 5u 10m 0 5u uic
meas tran supply_current avg i(vsup) from=8m to=10m
let power_uw = -supply_current*vdd*1e6
echo "power_uw = $&power_uw"
.endc
.end
