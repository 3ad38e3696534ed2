mahogany-biquad code step bench, code 8 to 0, 0 to 15 and 15 to 0 while running, 50 mV differential input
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

* code pins, the MSB falls at 1 ms with the edge under test, every pin rises at 12 ms and
* falls at 16 ms with 1 us edges
vcode3 code3_src 0 pwl(0 {vdd} 1m {vdd} {1m + edge} 0 12m 0 12.001m {vdd} 16m {vdd} 16.001m 0)
vlow low_src 0 pwl(0 0 12m 0 12.001m {vdd} 16m {vdd} 16.001m 0)
rcode3 code3_src code3 1k
rcode2 low_src code2 1k
rcode1 low_src code1 1k
rcode0 low_src code0 1k

.save v(outp) v(outn) i(vsup)
.control
op
let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
echo "iref_na = $&iref_na"
let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
echo "branch_ratio = $&branch_ratio"
tran 10u 20m 0 10u
let vd = v(outp)-v(outn)

* 8 to 0, excursion from the value just before the next change
meas tran before find vd at=0.99m
meas tran after find vd at=11.99m
let first = time lt 12m
let glitch_mv = vecmax(abs(vd-after)*first)*1000
let shift_mv = (after-before)*1000
echo "glitch_mv = $&glitch_mv"
echo "shift_mv = $&shift_mv"

* 0 to 15 and 15 to 0
meas tran after_up find vd at=15.99m
meas tran after_down find vd at=20m
let second = (time ge 12m) & (time lt 16m)
let third = time ge 16m
let glitch_up_mv = vecmax(abs(vd-after_up)*second)*1000
let glitch_down_mv = vecmax(abs(vd-after_down)*third)*1000
echo "glitch_up_mv = $&glitch_up_mv"
echo "glitch_down_mv = $&glitch_down_mv"

* crowbar, supply current above its value before the edge, up to 10 us after the edge
let supply = -i(vsup)
meas tran supply_before find supply at=0.99m
let window_end = 1m + edge_time + 10u
meas tran supply_peak max supply from=1m to=$&window_end
let crowbar_ua = (supply_peak - supply_before)*1e6
echo "crowbar_ua = $&crowbar_ua"
meas tran supply_before_up find supply at=11.99m
let window_end = 12m + 11u
meas tran supply_peak_up max supply from=12m to=$&window_end
let crowbar_up_ua = (supply_peak_up - supply_before_up)*1e6
echo "crowbar_up_ua = $&crowbar_up_ua"

* settle_ms is read from this record by measure.py, in a band of 1% of the final shift or
* 10 uV (0.02% of the input), whichever is larger. The gain hardly moves with the code, so
* the shift is under 0.4 mV and the 10 uV floor is the band. The record stops before the
* pins rise, on a 10 us grid.
linearize vd
let t_first = time[0,1199]
let vd_first = vd[0,1199]
setscale t_first
wrdata codestep.txt vd_first
.endc
.end
