mahogany-biquad startup bench, 10 us and 1 ms supply ramps, code 0
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param code=0 ramp=10u

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* reference branches, read from copies outside the bias cell
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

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

.save v(outp) v(outn) v(vcm) @n.xreplica.xpa.nsg13_lv_pmos[ids]
.control
tran 5u 10m 0 5u uic
let cm = (v(outp)+v(outn))/2
let reference = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])
wrdata startup_10us.txt cm v(vcm) reference

alterparam ramp=1m
reset
tran 5u 10m 0 5u uic
let cm = (v(outp)+v(outn))/2
let reference = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])
wrdata startup_1ms.txt cm v(vcm) reference
.endc
.end
