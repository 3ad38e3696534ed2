mahogany-biquad common-mode step bench, 10 mV on vcm, codes 0 and 15
.include $ROOT/design/biquad.sp
.include $ROOT/benches/reference_replicas.sp
.param code=0

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}

* reference branches, read from copies outside the bias cell
xreplica vdd xdut.vbp xdut.vbn xdut.xbias.rs xdut.xbias.fold xdut.xbias.mb xdut.xbias.start reference_replicas

* source and load
vvcm vcm_src 0 pwl(0 0.35 0.5m 0.35 0.51m 0.36)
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

.save v(outp) v(outn) v(xdut.n1p) v(xdut.n1n)
.control
foreach code_value 0 15
  alterparam code = $code_value
  reset
  tran 2u 4m 0 2u
  let branch_ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
  echo "branch_ratio = $&branch_ratio"
  let n1_cm = (v(xdut.n1p)+v(xdut.n1n))/2
  let out_cm = (v(outp)+v(outn))/2
  meas tran n1_start find n1_cm at=0.49m
  meas tran n1_final find n1_cm at=4m
  meas tran out_start find out_cm at=0.49m
  meas tran out_final find out_cm at=4m

  * overshoot counts the largest excursion either way beyond the 10 mV step
  let n1_excursion = vecmax(abs(n1_cm-n1_start))
  let out_excursion = vecmax(abs(out_cm-out_start))
  let n1_overshoot = 100*(n1_excursion-0.01)/0.01
  let out_overshoot = 100*(out_excursion-0.01)/0.01
  if n1_overshoot < 0
    let n1_overshoot = 0
  end
  if out_overshoot < 0
    let out_overshoot = 0
  end
  echo "overshoot_pct = $&n1_overshoot"
  echo "overshoot_pct = $&out_overshoot"

  let n1_track = 100*abs(n1_final-n1_start-0.01)/0.01
  let out_track = 100*abs(out_final-out_start-0.01)/0.01
  echo "track_error_pct = $&n1_track"
  echo "track_error_pct = $&out_track"
end
.endc
.end
