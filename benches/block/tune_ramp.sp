tune block bench: replica ramp at code 8 against Gm Vt/Ct, plain and chopped, and idle current
.include $ROOT/design/tune.sp
.include $ROOT/benches/reference_replicas.sp

* 102 periods of the 1.024 MHz reference, the chopped run in two halves of 51 around a hold
* of 256 periods
.param f_ref=1.024e6 periods=102 hold_periods=256
.param span={periods/f_ref} hold_span={hold_periods/f_ref}
* The idle replica needs 0.8 ms after en at ss_cold to come within 0.1% of its current,
* so the first release waits 1.5 ms.
.param ramp=10u t_enable=3m t_first=4.5m gap=100u edge=10n
.param t_second={t_first + span + gap}
.param t_hold={t_second + span/2}
.param t_chop={t_hold + 1/f_ref}
.param t_second_end={t_second + span + hold_span}
.param t_disable={t_second_end + gap}
.param t_stop={t_disable + 1m}
.csparam span_time = {span}
.csparam hold_time = {hold_span}
.csparam first_time = {t_first}
.csparam second_time = {t_second}
.csparam hold_start = {t_hold}
.csparam edge_time = {edge}
.csparam stop_time = {t_stop}
.csparam enable_time = {t_enable}
.csparam disable_time = {t_disable}

* supplies from power-up, the block on its own ammeter
* The idle replica has nodes that only leakage holds, and at ss_cold the operating point
* failed gmin and source stepping and the transient operating point failed in some runs,
* so the bench starts from a supply ramp.
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vblock vdd vdd_tune 0

* reference and code DAC at code 8
xbias vdd 0 vbp vbn bias
xreplica vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas
xdac vdd 0 vbn code3 code2 code1 code0 vb1 vb2 dac
vcode3 pin3 0 pwl(0 0 {ramp} {vdd})
vcode_low pin_low 0 0
rcode3 pin3 code3 1k
rcode2 pin_low code2 1k
rcode1 pin_low code1 1k
rcode0 pin_low code0 1k

* common-mode reference
vref ref 0 0.35
rvcm ref vcm 10k

* control pins through 1 kOhm, 10 ns edges
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vdd} {t_disable} {vdd} {t_disable + edge} 0)
vrst rst_src 0 pwl(0 0 {ramp} {vdd} {t_first} {vdd} {t_first + edge} 0
+ {t_first + span} 0 {t_first + span + edge} {vdd}
+ {t_second} {vdd} {t_second + edge} 0
+ {t_second_end} 0 {t_second_end + edge} {vdd})
vhold hold_src 0 pwl(0 0 {t_hold} 0 {t_hold + edge} {vdd} {t_hold + hold_span} {vdd}
+ {t_hold + hold_span + edge} 0)
vchop chop_src 0 pwl(0 0 {t_chop} 0 {t_chop + edge} {vdd})
ren en_src en 1k
rrst rst_src rst 1k
rhold hold_src hold 1k
rchop chop_src chop 1k

xtune vdd_tune 0 vcm vbp vbn vb1 vb2 en rst chop hold vop von vthp vthn tune

.save v(vop) v(von) v(vthp) v(vthn) v(xtune.vtp) v(xtune.vtn) i(vblock)
.save @n.xreplica.xpa.nsg13_lv_pmos[ids] @n.xreplica.xpb.nsg13_lv_pmos[ids]
.save @n.xtune.xreset.nsg13_lv_nmos[ids] @n.xtune.xshort.nsg13_lv_nmos[ids]
.save @n.xtune.xpass_vbp.nsg13_lv_pmos[ids] @n.xtune.xpass_vb1.nsg13_lv_pmos[ids]
.save @n.xtune.xpass_vb2.nsg13_lv_pmos[ids] @n.xtune.xpass_vbn.nsg13_lv_nmos[ids]
.save @n.xtune.xpass_vcm.nsg13_lv_nmos[ids]

.control
tran 1u $&stop_time 0 1u uic
let vo = v(vop) - v(von)

* reference state before the enable, and the kit's value of Ct
let idle_start = enable_time - 0.5m
let idle_end = enable_time - 0.05m
meas tran reference_current find @n.xreplica.xpa.nsg13_lv_pmos[ids] at=$&idle_end
meas tran reference_other find @n.xreplica.xpb.nsg13_lv_pmos[ids] at=$&idle_end
let iref_na = abs(reference_current)*1e9
let branch_ratio = abs(reference_current/reference_other)
let ct = @c.xtune.xct_a.c1[capacitance] + @c.xtune.xct_b.c1[capacitance]
let ct_pf = ct*1e12
echo "iref_na = $&iref_na"
echo "branch_ratio = $&branch_ratio"
echo "ct_pf = $&ct_pf"

* idle, before the enable
meas tran idle_current avg i(vblock) from=$&idle_start to=$&idle_end
let idle_pa = idle_current*1e12
let leak = abs(@n.xtune.xpass_vbp.nsg13_lv_pmos[ids])
let leak = max(leak, abs(@n.xtune.xpass_vb1.nsg13_lv_pmos[ids]))
let leak = max(leak, abs(@n.xtune.xpass_vb2.nsg13_lv_pmos[ids]))
let leak = max(leak, abs(@n.xtune.xpass_vbn.nsg13_lv_nmos[ids]))
let leak = max(leak, abs(@n.xtune.xpass_vcm.nsg13_lv_nmos[ids]))
meas tran leak_idle max leak from=$&idle_start to=$&idle_end
let isolation_leak_pa = leak_idle*1e12
echo "idle_pa = $&idle_pa"
echo "isolation_leak_pa = $&isolation_leak_pa"

* idle again, 0.9 to 1 ms after the search
let idle_start = disable_time + 0.9m
let idle_end = disable_time + 1m - 1u
meas tran after_current avg i(vblock) from=$&idle_start to=$&idle_end
let idle_after_pa = after_current*1e12
echo "idle_after_pa = $&idle_after_pa"

* replica current in each chopper state, through the reset switch before the plain run
* and through the hold short at the end of the hold
let late = first_time - 20u
let early = first_time - 2u
meas tran current_plain avg @n.xtune.xreset.nsg13_lv_nmos[ids] from=$&late to=$&early
meas tran vt_high find v(xtune.vtp) at=$&early
meas tran vt_low find v(xtune.vtn) at=$&early
meas tran vth_high find v(vthp) at=$&early
meas tran vth_low find v(vthn) at=$&early
let late = hold_start + hold_time - 20u
let early = hold_start + hold_time - 2u
meas tran current_chopped avg @n.xtune.xshort.nsg13_lv_nmos[ids] from=$&late to=$&early
let current_side = (abs(current_plain) + abs(current_chopped))/2
let offset_pct = (abs(current_plain) - abs(current_chopped))/current_side/2*100
let vt_mv = (vt_high - vt_low)*1000
let vth_mv = (vth_high - vth_low)*1000
let vth_ratio = vth_mv/vt_mv
let gm_ns = 2*current_side/(vt_high - vt_low)*1e9
let current_na = current_side*1e9
echo "vt_mv = $&vt_mv"
echo "vth_mv = $&vth_mv"
echo "vth_ratio = $&vth_ratio"
echo "current_na = $&current_na"
echo "gm_ns = $&gm_ns"
echo "offset_pct = $&offset_pct"

* ramps, each read at its end against Vo = 0 at the release of the reset
let release = first_time + edge_time/2
let finish = release + span_time
meas tran start_plain find vo at=$&release
meas tran end_plain find vo at=$&finish
let release = second_time + edge_time/2
let finish = release + span_time + hold_time
meas tran start_chopped find vo at=$&release
meas tran end_chopped find vo at=$&finish
let slope_predicted = current_side/ct
let slope_plain = end_plain/span_time
let slope_chopped = end_chopped/span_time
let slope_predicted_v_ms = slope_predicted/1000
let slope_plain_v_ms = slope_plain/1000
let slope_chopped_v_ms = slope_chopped/1000
let error_plain_pct = (slope_plain/slope_predicted - 1)*100
let error_chopped_pct = (slope_chopped/slope_predicted - 1)*100
let pedestal_mv = max(abs(start_plain), abs(start_chopped))*1000
let vo_plain_mv = end_plain*1000
let vo_chopped_mv = end_chopped*1000
echo "slope_predicted_v_ms = $&slope_predicted_v_ms"
echo "slope_plain_v_ms = $&slope_plain_v_ms"
echo "slope_chopped_v_ms = $&slope_chopped_v_ms"
echo "error_plain_pct = $&error_plain_pct"
echo "error_chopped_pct = $&error_chopped_pct"
echo "vo_plain_mv = $&vo_plain_mv"
echo "vo_chopped_mv = $&vo_chopped_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
