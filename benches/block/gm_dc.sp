* gm block bench: Gm, K, output conductance, headroom and common mode at DC
.param code=8

* The rppd corner is taken from the supply, because the slow corners run at 1.08 V and
* the fast ones at 1.32 V. It scales the unit current as 1/R would.
.param rcorner={vdd < 1.1 ? 0.91 : (vdd > 1.3 ? 1.10 : 1)}

* supply and references
vsup vdd 0 {vdd}
vcell vdd vddcell 0
vref ref 0 0.35
rvcm ref vcm 10k
vcode code 0 {code}

* unit current, PTAT over the rppd corner and temperature coefficient
biu vdd iunit i={4n*(temper+273.15)/300.15*rcorner/(1+170u*(temper-27))}
riu iunit 0 1

* bias lines, with vbn from a level-shifted diode so that it holds at ff_hot
xpb vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
bpb vbp 0 i={v(iunit)}
xnb nbd vbn 0 0 sg13_lv_nmos w=1u l=10u
xnf vdd nbd vbn 0 sg13_lv_nmos w=0.15u l=15u
bnb vdd nbd i={v(iunit)}
bnf vbn 0 i={v(iunit)}

xp1 vb1 vb1 vdd vdd sg13_lv_pmos w=4u l=10u
bp1 vb1 0 i={v(iunit)*(v(code)+0.75)}
xp2 vb2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u
bp2 vb2 0 i={v(iunit)*8.75}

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

* Gm and headroom at codes 0, 8 and 15
let gmv = vector(3)
let vdsv = vector(3)
let auxv = vector(3)
let gov = vector(2)
let cmv = vector(2)
let index = 0
foreach c 0 8 15
  alter vcode dc=$c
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
alter vcode dc=8
dc vdiff 49m 51m 1m
let iod = i(voutp) - i(voutn)
let gm50 = (iod[2] - iod[0]) / 2m * 1e9
let gm_lin_pct = gm50 / gm8_ns * 100
echo "gm_lin_pct = $&gm_lin_pct"
destroy all

* output to input current ratio of the loop at code 8, which is 1 by construction
op
let k8_dc = @n.xgm.xm3pb.nsg13_lv_nmos[ids] / @n.xgm.xm2pb.nsg13_lv_nmos[ids]
let iu_na = v(iunit) * 1e9
echo "k8_dc = $&k8_dc"
echo "iu_na = $&iu_na"
destroy all

* outputs free, CMFB closed
alter rhp r=1e15
alter rhn r=1e15
alter vcode dc=0
op
let cmv[0] = ((v(outp) + v(outn)) / 2 - 0.35) * 1000
let iout0_na = @n.xgm.xm3pb.nsg13_lv_nmos[ids] * 1e9
echo "iout0_na = $&iout0_na"
destroy all
alter vcode dc=15
op
let cmv[1] = ((v(outp) + v(outn)) / 2 - 0.35) * 1000
let idd_na = i(vcell) * 1e9
let vcm_err0_mv = cmv[0]
let vcm_err15_mv = cmv[1]
echo "vcm_err0_mv = $&vcm_err0_mv"
echo "vcm_err15_mv = $&vcm_err15_mv"
echo "idd_na = $&idd_na"
destroy all

* differential output conductance at code 0
* A current is pushed into outp and pulled from outn with the CMFB closed, because with
* the outputs held the loads would sit at whatever current the open CMFB leaves them.
alter vcode dc=0
alter itest dc=0.1p
op
let gov[0] = v(outp) - v(outn)
destroy all
alter itest dc=-0.1p
op
let gov[1] = v(outp) - v(outn)
let go_ns = 0.4p / (gov[0] - gov[1]) * 1e9
let go_pct = go_ns / gm0_ns * 100
echo "go_ns = $&go_ns"
echo "go_pct = $&go_pct"
.endc
.end
