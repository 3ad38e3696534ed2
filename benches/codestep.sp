mahogany-biquad code step bench, code 8 to 0 while running, 50 mV differential input
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param edge=1u
.csparam edge_time = {edge}

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

* source and load
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 0.375
vinn inn_src 0 0.325
rinp inp_src inp 10k
rinn inn_src inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* code pins, MSB falls at 1 ms
vcode3 code3_src 0 pwl(0 {vdd} 1m {vdd} {1m + edge} 0)
rcode3 code3_src code3 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* Time points every 25 ns while the pin moves. ngspice otherwise crosses the driver's
* switching in steps of 2 us, a Newton step there turns the solution NaN, and every shorter
* retry starts from it until the step is too small.
vtick tick 0 pulse(0 1 1m 1n 1n 24n 50n {edge/50n + 1})
rtick tick 0 1meg

.save v(outp) v(outn) i(vsup)
.control
op
let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
echo "iref_na = $&iref_na"
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"
tran 10u 25m 0 10u
let vd = v(outp)-v(outn)
meas tran before find vd at=0.99m
meas tran after find vd at=25m
let glitch_mv = vecmax(abs(vd-after))*1000
let shift_mv = (after-before)*1000
echo "glitch_mv = $&glitch_mv"
echo "shift_mv = $&shift_mv"

* crowbar, supply current above its value before the edge, up to 10 us after the edge
let supply = -i(vsup)
meas tran supply_before find supply at=0.99m
let window_end = 1m + edge_time + 10u
meas tran supply_peak max supply from=1m to=$&window_end
let crowbar_ua = (supply_peak - supply_before)*1e6
echo "crowbar_ua = $&crowbar_ua"

* settle_ms is read from this record by measure.py, in a band of 1% of the final shift or
* 10 uV (0.02% of the input), whichever is larger. The gain hardly moves with the code, so
* the shift is under 0.1 mV and the 10 uV floor is the band.
wrdata codestep.txt vd
.endc
.end
