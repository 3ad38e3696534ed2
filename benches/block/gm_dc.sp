* gm block bench: Gm, K, output conductance, headroom and common mode at DC
.csparam vdd_level = {vdd}

* supply, reference and code DAC
vsup vdd 0 {vdd}
vcell vdd vddcell 0
xbias vdd 0 vbp vbn bias
xdac vdd 0 vbn code3 code2 code1 code0 vb1 vb2 dac

* code pins through 1 kOhm, set by the sweeps below
vcode3 pin3 0 0
vcode2 pin2 0 0
vcode1 pin1 0 0
vcode0 pin0 0 0
rcode3 pin3 code3 1k
rcode2 pin2 code2 1k
rcode1 pin1 code1 1k
rcode0 pin0 code0 1k

* common-mode reference
vref ref 0 0.35
rvcm ref vcm 10k

* differential input through the source impedance
vdiff diff 0 0
eip ipx ref diff 0 0.5
ein inx ref diff 0 -0.5
rip ipx inp 10k
rin inx inn 10k

* outputs held at vcm through ammeters, or released by raising the hold resistors
voutp outp hp 0
voutn outn hn 0
rhp hp ref 1
rhn hn ref 1
clp outp 0 2p
cln outn 0 2p
itest outn outp 0

xgm vddcell 0 inp inn outp outn vcm vbp vbn vb1 vb2 gm

.option reltol=1e-4 method=gear gmin=1e-15 itl1=500 itl2=200
.control
set noaskquit

* Results live in vectors made before the first analysis, because a vector made
* inside an analysis plot is gone once that plot is destroyed.
let gmv = vector(3)
let vdsv = vector(3)
let auxv = vector(3)
let gov = vector(2)
let cmv = vector(2)
let refv = vector(4)
let branchv = vector(2)
let level = vector(4)

* Gm and headroom at codes 0, 8 and 15
let index = 0
foreach c 0 8 15
  let code = $c
  let level[0] = (code - 2*floor(code/2))*vdd_level
  let level[1] = (floor(code/2) - 2*floor(code/4))*vdd_level
  let level[2] = (floor(code/4) - 2*floor(code/8))*vdd_level
  let level[3] = floor(code/8)*vdd_level
  let bit = level[0]
  alter vcode0 dc = $&bit
  let bit = level[1]
  alter vcode1 dc = $&bit
  let bit = level[2]
  alter vcode2 dc = $&bit
  let bit = level[3]
  alter vcode3 dc = $&bit
  dc vdiff -1m 1m 1m
  let iod = i(voutp) - i(voutn)
  let gmv[index] = (iod[2] - iod[0]) / 2m * 1e9
  let vloop = vecmin(v(xgm.d2p))
  let vloop = min(vloop, vecmin(v(xgm.d2n)))
  let vloop = min(vloop, vecmin(v(xgm.d7p)))
  let vloop = min(vloop, vecmin(v(xgm.d7n)))
  let vloop = min(vloop, vecmin(v(outp)))
  let vloop = min(vloop, vecmin(v(outn)))
  let vloop = min(vloop, vecmin(v(xgm.dr)))
  let vdsv[index] = vloop * 1000
  let vaux = min(vecmin(v(xgm.g2p)), vecmin(v(xgm.g3p)))
  let vaux = min(vaux, vecmin(v(xgm.vn2)))
  let auxv[index] = vaux * 1000
  let index = index + 1
  destroy all
end
let gm0_ns = gmv[0]
let gm8_ns = gmv[1]
let gm15_ns = gmv[2]
let k0 = gmv[0] / gmv[1]
let k15 = gmv[2] / gmv[1]
let vds_min_mv = min(vdsv[0], vdsv[2])
let vds_follower_mv = min(auxv[0], auxv[2])
echo "gm0_ns = $&gm0_ns"
echo "gm8_ns = $&gm8_ns"
echo "gm15_ns = $&gm15_ns"
echo "k0 = $&k0"
echo "k15 = $&k15"
echo "vds_min_mv = $&vds_min_mv"
echo "vds_follower_mv = $&vds_follower_mv"

* linearity at code 8
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $&vdd_level
* The sweep starts at zero because an operating point taken at 50 mV failed at ss_cold
* and fell back to a transient one in the wrong state.
dc vdiff 0 51m 1m
let iod = i(voutp) - i(voutn)
let gm50 = (iod[51] - iod[49]) / 2m * 1e9
let gm_lin_pct = gm50 / gm8_ns * 100
echo "gm_lin_pct = $&gm_lin_pct"
destroy all

* output to input current ratio of the loop at code 8, which is 1 by construction
* A unit on vbp carries an eighth of the reference, so iu_na follows the real bias cell.
op
let k8_dc = @n.xgm.xm3pb.nsg13_lv_nmos[ids] / @n.xgm.xm2pb.nsg13_lv_nmos[ids]
let refv[0] = abs(@n.xbias.xpa.nsg13_lv_pmos[ids])
let refv[1] = abs(@n.xbias.xnb.nsg13_lv_nmos[ids])
echo "k8_dc = $&k8_dc"
destroy all
let iref_na = refv[0] * 1e9
let iu_na = refv[0] / 8 * 1e9
let ref_balance = refv[1] / refv[0]
echo "iref_na = $&iref_na"
echo "ref_balance = $&ref_balance"
echo "iu_na = $&iu_na"

* outputs free, CMFB closed
alter rhp r=1e15
alter rhn r=1e15
alter vcode3 dc = 0
op
let cmv[0] = ((v(outp) + v(outn)) / 2 - 0.35) * 1000

* smallest branch at code 0: outputs, loop devices and their followers, sinks, CMFB
let ib = abs(@n.xgm.xm3pb.nsg13_lv_nmos[ids])
let ib = min(ib, abs(@n.xgm.xm3nb.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm2pb.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm2nb.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm4p.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm4n.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm5p.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm5n.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xm6p.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xm6n.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xm7p.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xm7n.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xrd.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xrf.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xrep.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xlp.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xln.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xtas.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xtar.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xtbs.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xtbr.nsg13_lv_nmos[ids]))
let ib = min(ib, abs(@n.xgm.xmx.nsg13_lv_pmos[ids]))
let ib = min(ib, abs(@n.xgm.xmm.nsg13_lv_pmos[ids]))
let branchv[0] = ib
let iout_code0 = abs(@n.xgm.xm3pb.nsg13_lv_nmos[ids]) * 1e9
echo "iout_code0_na = $&iout_code0"
destroy all
let iout0_na = branchv[0] * 1e9
echo "iout0_na = $&iout0_na"

alter vcode0 dc = $&vdd_level
alter vcode1 dc = $&vdd_level
alter vcode2 dc = $&vdd_level
alter vcode3 dc = $&vdd_level
op
let cmv[1] = ((v(outp) + v(outn)) / 2 - 0.35) * 1000
let refv[2] = i(vcell)
destroy all
let idd_na = refv[2] * 1e9
let vcm_err0_mv = cmv[0]
let vcm_err15_mv = cmv[1]
echo "vcm_err0_mv = $&vcm_err0_mv"
echo "vcm_err15_mv = $&vcm_err15_mv"
echo "idd_na = $&idd_na"

* differential output conductance at code 0
* A current is pushed into outp and pulled from outn with the CMFB closed, because with
* the outputs held the loads would sit at whatever current the open CMFB leaves them.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter itest dc=0.1p
op
let gov[0] = v(outp) - v(outn)
destroy all
alter itest dc=-0.1p
op
let gov[1] = v(outp) - v(outn)
destroy all
let go_ns = 0.4p / (gov[0] - gov[1]) * 1e9
let go_pct = go_ns / gm0_ns * 100
echo "go_ns = $&go_ns"
echo "go_pct = $&go_pct"
.endc
.end
