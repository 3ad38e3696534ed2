mahogany-biquad drift bench, code 8, -40 to 85 C
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param code=8

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}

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
vcode3 code3_src 0 {vdd*floor(code/8)}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

.control
set fc_list = ( )
foreach celsius -40 -15 0 27 50 85
  option temp = $celsius
  op
  let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
  echo "iref_na = $&iref_na"
  let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
  echo "branch_ratio = $&branch_ratio"
  ac dec 50 1 100k
  let mag = db(v(outp)-v(outn))
  meas ac dc_level find mag at=1
  let corner_level = dc_level-3
  meas ac corner_frequency when mag=corner_level cross=last
  set fc_list = ( $fc_list $&corner_frequency )
  destroy all
end

echo "cutoff at -40, -15, 0, 27, 50 and 85 C (Hz): $fc_list"
compose fc values $fc_list
let change = 100*abs(fc/fc[3]-1)
let drift_pct = vecmax(change)
echo "drift_pct = $&drift_pct"
.endc
.end
