mahogany-biquad codes bench, all 16 codes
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
let code_index = 0
while code_index < 16
  alterparam code = $&code_index
  reset
  op
  let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
  echo "iref_na = $&iref_na"
  let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
  echo "branch_ratio = $&branch_ratio"
  ac dec 50 1 100k
  let mag = db(v(outp)-v(outn))
  wrdata response_code_{$&code_index}.txt mag
  meas ac dc_level find mag at=1
  meas ac peak_level max mag
  let peak_db = peak_level-dc_level
  let corner_level = dc_level-3
  meas ac corner_frequency when mag=corner_level cross=last
  echo "gain_db = $&dc_level"
  echo "peak_db = $&peak_db"
  set fc_list = ( $fc_list $&corner_frequency )
  destroy all
  let code_index = code_index + 1
end

echo "cutoff by code (Hz): $fc_list"
compose fc values $fc_list
let fc_min_hz = vecmin(fc)
let fc_max_hz = vecmax(fc)
let steps = fc[1,15]/fc[0,14]
let fc_step_min = vecmin(steps)
echo "fc_min_hz = $&fc_min_hz"
echo "fc_max_hz = $&fc_max_hz"
echo "fc_step_min = $&fc_step_min"
.endc
.end
