gm block bench: overshoot of the diode loops, the CMFB and the I2 sink line, gm3 position, codes 0 and 15
.include $ROOT/design/bias.sp
.include $ROOT/design/dac.sp
.include $ROOT/design/biquad.sp
.param code=0

vsup vdd 0 {vdd}
xbias vdd 0 vbp vbn bias
xdac vdd 0 vbn code3 code2 code1 code0 vb1 vb2 dac

* code pins
vcode3 code3_src 0 {vdd*floor(code/8)}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

* vcm steps by 10 mV at 0.5 ms when released
vref ref 0 0.35
vvcm vcm_src 0 pwl(0 0.35 0.5m 0.35 0.51m {0.35 + cmstep})
.param cmstep=0
rvcm vcm_src vcm 10k

* differential input, 10 mV step at 0.1 ms, through the source impedance
vdiff diff 0 pwl(0 0 0.1m 0 0.101m {dstep})
.param dstep=0.01
eip ipx ref diff 0 0.5
ein inx ref diff 0 -0.5
rip ipx inp 10k
rin inx inn 10k

* outputs held at vcm through ammeters, released by raising the hold resistors
voutp outp hp 0
voutn outn hn 0
rhp hp ref 1
rhn hn ref 1

* loads of the gm3 position: Cf2 halves, 2 pF and wire per side
xcf2a outp outn cap_cmim w={c2_side} l={c2_side}
xcf2b outn outp cap_cmim w={c2_side} l={c2_side}
cloadp outp 0 2p
cloadn outn 0 2p
xwoutp outp 0 cparasitic c=40f
xwoutn outn 0 cparasitic c=40f

* vb2 steps by 1 mV at 20 us when released, which moves the I2 sources at once and the
* sinks only through the sink line
vb2step vb2g vb2 pwl(0 0 20u 0 20.2u {b2step})
.param b2step=0

xgm vdd 0 inp inn outp outn vcm vbp vbn vb1 vb2g gm

.save i(voutp) i(voutn) v(outp) v(outn)
.control
foreach code_value 0 15
  alterparam code = $code_value
  alterparam dstep = 0.01
  alterparam cmstep = 0
  alterparam b2step = 0
  reset
  alter rhp r=1
  alter rhn r=1

  * Each step's waveform goes to measure.py, which prints its overshoot.

  * differential step, output current into the held outputs
  tran 0.2u 1.1m 0 0.2u
  let branch_ratio = abs(@n.xbias.xpa.nsg13_lv_pmos[ids]/@n.xbias.xpb.nsg13_lv_pmos[ids])
  echo "branch_ratio = $&branch_ratio"
  let iod = i(voutp)-i(voutn)
  meas tran i_start find iod at=0.099m
  meas tran i_final find iod at=1.1m
  let step_na = (i_final-i_start)*1e9
  echo "step_na = $&step_na"
  wrdata step_{$code_value}.txt iod

  * 10 mV step on vcm, output common mode with the outputs free
  alterparam dstep = 0
  alterparam cmstep = 0.01
  reset
  alter rhp r=1e15
  alter rhn r=1e15
  tran 2u 4m 0 2u
  let out_cm = (v(outp)+v(outn))/2
  meas tran cm_start find out_cm at=0.49m
  meas tran cm_final find out_cm at=4m
  wrdata cm_{$code_value}.txt out_cm
  let cm_track_pct = 100*abs(cm_final-cm_start-0.01)/0.01
  echo "cm_track_pct = $&cm_track_pct"

  * 1 mV step on vb2 at 20 us, common-mode current into the held outputs. The step reaches
  * d7p through the M7 sources at once and through the sink line later, so the current
  * makes one pulse, which the M7 diode loop settles within 100 us. A ring of the sink line
  * outlasts it, and measure.py reads its decay from 100 us on. Gear at 0.1 us steps, under
  * a hundredth of the ring's period, so the integrator does not damp the ring.
  alterparam cmstep = 0
  alterparam b2step = 1m
  reset
  alter rhp r=1
  alter rhn r=1
  tran 0.1u 0.3m 0 0.1u
  let icm = i(voutp)+i(voutn)
  wrdata sink_{$code_value}.txt icm
end
.endc
.end
