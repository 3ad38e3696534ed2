mahogany-biquad noise bench, code 8, input-referred 5 to 500 Hz
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param code=8
.option sparse

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}

* reference branches, read from copies outside the bias cell
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

* source and load
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vdiff diff 0 dc 0 ac 1
einp inp_src vcm_src diff 0 0.5
einn inn_src vcm_src diff 0 -0.5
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

.control
op
let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
echo "iref_na = $&iref_na"
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"
noise v(outp,outn) vdiff dec 20 5 500
setplot noise1
wrdata input_noise.txt inoise_spectrum
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
