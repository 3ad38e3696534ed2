bias block: operating point and supply ramps
.include $ROOT/benches/reference_replicas.sp
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 vbp vbn bias
xreplica vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas

* Unit copies
xcopy_p drain_p vbp vdd vdd sg13_lv_pmos w=1u l=10u
vload_p drain_p 0 0.6
xcopy_n drain_n vbn 0 0 sg13_lv_nmos w=1u l=10u
vload_n vload 0 0.6
vmeter_n vload drain_n 0

.control
* Operating point
save all @n.xreplica.xnb.nsg13_lv_nmos[ids] @n.xreplica.xinject.nsg13_lv_pmos[ids]
op
let iref = @n.xreplica.xnb.nsg13_lv_nmos[ids]
let iref_na = iref*1e9
let iu_p_na = i(vload_p)*1e9
let iu_n_na = i(vmeter_n)*1e9
let idd_na = -i(vsupply)*1e9 - iu_p_na
let startup_residual_na = abs(@n.xreplica.xinject.nsg13_lv_pmos[ids])*1e9
let vds_min_mv = v(xbias.mb)*1000
let vds_cascode = (v(vbp) - v(xbias.ma))*1000
if vds_cascode < vds_min_mv
  let vds_min_mv = vds_cascode
end
let vds_sink_mv = v(vbn)*1000
echo "iref_na = $&iref_na"
echo "iu_p_na = $&iu_p_na"
echo "iu_n_na = $&iu_n_na"
echo "idd_na = $&idd_na"
echo "startup_residual_na = $&startup_residual_na"
echo "vds_min_mv = $&vds_min_mv"
echo "vds_sink_mv = $&vds_sink_mv"
let vbp_v = v(vbp)
let vbn_v = v(vbn)
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"

* Supply ramps, 10 us then 1 ms, from every node at 0 V as at power-up (uic); an
* operating point at 0 V of supply fails gmin and source stepping
set final = "$&iref"
set supply = "$&v(vdd)"
tran 20n 60u uic
let band = abs(@n.xreplica.xnb.nsg13_lv_nmos[ids]/$final - 1)
meas tran startup_fast when band=0.05 cross=last
let startup_us = startup_fast*1e6
echo "startup_10us_us = $&startup_us"
alter @vsupply[pwl] = [ 0 0 1m $supply ]
tran 200n 1.2m uic
let band = abs(@n.xreplica.xnb.nsg13_lv_nmos[ids]/$final - 1)
meas tran startup_slow when band=0.05 cross=last
let startup_us = startup_slow*1e6
echo "startup_1ms_us = $&startup_us"
.endc
.end
