mahogany-biquad DAC line settling after the code steps of a search
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 0.35
vinn inn_src 0 0.35
rinp inp_src inp 10k
rinn inn_src inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* code 8, then 1 at 0.5 ms (three pins move), then 15 at 1.5 ms, 1 us edges
vcode3 c3 0 pwl(0 {vdd} 0.5m {vdd} 0.501m 0 1.5m 0 1.501m {vdd})
vcode2 c2 0 pwl(0 0 1.5m 0 1.501m {vdd})
vcode1 c1 0 pwl(0 0 1.5m 0 1.501m {vdd})
vcode0 c0 0 pwl(0 0 0.5m 0 0.501m {vdd})
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k

.save v(xdut.vb1)
.control
op
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"
tran 1u 2.5m 0 1u
let line = v(xdut.vb1)
* 0.17 mV on a weak-inversion PMOS gate is 0.5% of its current
let band = 0.17e-3
meas tran down_final find line at=1.49m
meas tran up_final find line at=2.49m
let down_late = (abs(line - down_final) gt band) * (time gt 0.5m) * (time lt 1.49m) * time
let up_late = (abs(line - up_final) gt band) * (time gt 1.5m) * time
let settle_down_us = (vecmax(down_late) - 0.5m) * 1e6
let settle_up_us = (vecmax(up_late) - 1.5m) * 1e6
echo "settle_down_us = $&settle_down_us"
echo "settle_up_us = $&settle_up_us"
.endc
.end
