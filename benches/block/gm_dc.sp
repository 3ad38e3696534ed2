* gm block bench: Gm, K, output conductance, headroom and common mode at DC
.include $ROOT/benches/reference_replicas.sp
.csparam vdd_level = {vdd}

* supply, reference and code DAC
vsup vdd 0 {vdd}
vcell vdd vddcell 0
xbias vdd 0 vbp vbn bias
xreplica vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas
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
itest outn outp dc 0 ac 0

xgm vddcell 0 inp inn outp outn vcm vbp vbn vb1 vb2 gm

* branch replicas
* The drawn cell is extracted with renumbered devices, so a branch current is read from a
* copy of its device outside the cell, with the gate on the cell's net and the other
* terminals driven to the cell's voltages. Sizes follow design/gm.sp (tests/test_replicas.py).
xq_m3pb d_m3pb xgm.g3p 0 0 sg13_lv_nmos w=3.4u l=45u
ed_m3pb de_m3pb 0 xgm.m3p 0 1
vq_m3pb de_m3pb d_m3pb 0
xq_m3nb d_m3nb xgm.g3n 0 0 sg13_lv_nmos w=3.4u l=45u
ed_m3nb de_m3nb 0 xgm.m3n 0 1
vq_m3nb de_m3nb d_m3nb 0
xq_m2pb d_m2pb xgm.g2p 0 0 sg13_lv_nmos w=3.4u l=45u
ed_m2pb de_m2pb 0 xgm.m2p 0 1
vq_m2pb de_m2pb d_m2pb 0
xq_m2nb d_m2nb xgm.g2n 0 0 sg13_lv_nmos w=3.4u l=45u
ed_m2nb de_m2nb 0 xgm.m2n 0 1
vq_m2nb de_m2nb d_m2nb 0
xq_m4p d_m4p xgm.d2p s_m4p 0 sg13_lv_nmos w=0.15u l=40u
vq_m4p vdd d_m4p 0
es_m4p s_m4p 0 xgm.g2p 0 1
xq_m4n d_m4n xgm.d2n s_m4n 0 sg13_lv_nmos w=0.15u l=40u
vq_m4n vdd d_m4n 0
es_m4n s_m4n 0 xgm.g2n 0 1
xq_m5p d_m5p xgm.d7p s_m5p 0 sg13_lv_nmos w=0.3u l=80u
vq_m5p vdd d_m5p 0
es_m5p s_m5p 0 xgm.g3p 0 1
xq_m5n d_m5n xgm.d7n s_m5n 0 sg13_lv_nmos w=0.3u l=80u
vq_m5n vdd d_m5n 0
es_m5n s_m5n 0 xgm.g3n 0 1
xq_m6p d_m6p xgm.g2p s_m6p s_m6p sg13_lv_pmos w=2u l=20u
vq_m6p 0 d_m6p 0
es_m6p s_m6p 0 xgm.ap 0 1
xq_m6n d_m6n xgm.g2n s_m6n s_m6n sg13_lv_pmos w=2u l=20u
vq_m6n 0 d_m6n 0
es_m6n s_m6n 0 xgm.an 0 1
xq_m7p d_m7p xgm.g3p s_m7p s_m7p sg13_lv_pmos w=2u l=20u
ed_m7p de_m7p 0 xgm.m7pa 0 1
vq_m7p de_m7p d_m7p 0
es_m7p s_m7p 0 xgm.ap 0 1
xq_m7n d_m7n xgm.g3n s_m7n s_m7n sg13_lv_pmos w=2u l=20u
ed_m7n de_m7n 0 xgm.m7na 0 1
vq_m7n de_m7n d_m7n 0
es_m7n s_m7n 0 xgm.an 0 1
xq_rd d_rd xgm.vn2 s_rd 0 sg13_lv_nmos w=10u l=10u
ed_rd de_rd 0 xgm.dr 0 1
vq_rd de_rd d_rd 0
es_rd s_rd 0 xgm.mr 0 1
xq_rf d_rf xgm.dr s_rf 0 sg13_lv_nmos w=0.15u l=40u
vq_rf vdd d_rf 0
es_rf s_rf 0 xgm.vn2 0 1
xq_repb d_repb xgm.degate s_repb s_repb sg13_lv_pmos w=2.4u l=10u
ed_repb de_repb 0 xgm.repm 0 1
vq_repb de_repb d_repb 0
es_repb s_repb 0 xgm.mid 0 1
xq_lp d_lp xgm.cmg vdd vdd sg13_lv_pmos w=5u l=10u
ed_lp de_lp 0 xgm.lp 0 1
vq_lp de_lp d_lp 0
xq_ln d_ln xgm.cmg vdd vdd sg13_lv_pmos w=5u l=10u
ed_ln de_ln 0 xgm.ln 0 1
vq_ln de_ln d_ln 0
xq_mx d_mx xgm.cmx vdd vdd sg13_lv_pmos w=1u l=10u
ed_mx de_mx 0 xgm.cmx 0 1
vq_mx de_mx d_mx 0
xq_mm d_mm xgm.cmx vdd vdd sg13_lv_pmos w=1u l=10u
ed_mm de_mm 0 xgm.cmg 0 1
vq_mm de_mm d_mm 0
xq_tas d_tas vbn 0 0 sg13_lv_nmos w=1u l=10u
ed_tas de_tas 0 xgm.tas 0 1
vq_tas de_tas d_tas 0
xq_tar d_tar vbn 0 0 sg13_lv_nmos w=1u l=10u
ed_tar de_tar 0 xgm.tar 0 1
vq_tar de_tar d_tar 0
xq_tbs d_tbs vbn 0 0 sg13_lv_nmos w=1u l=10u
ed_tbs de_tbs 0 xgm.tbs 0 1
vq_tbs de_tbs d_tbs 0
xq_tbr d_tbr vbn 0 0 sg13_lv_nmos w=1u l=10u
ed_tbr de_tbr 0 xgm.tbr 0 1
vq_tbr de_tbr d_tbr 0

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
let k8_dc = i(vq_m3pb) / i(vq_m2pb)
let refv[0] = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])
let refv[1] = abs(@n.xreplica.xnb.nsg13_lv_nmos[ids])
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
let ib = abs(i(vq_m3pb))
foreach q m3nb m2pb m2nb m4p m4n m5p m5n m6p m6n m7p m7n rd rf repb lp ln tas tar tbs tbr mx mm
  let ib = min(ib, abs(i(vq_$q)))
end
let branchv[0] = ib
let iout_code0 = abs(i(vq_m3pb)) * 1e9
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
* The conductance is read from a 1 mHz AC current at the operating point. Two operating
* points with 0.1 pA of test current needed an abstol of 0.1 fA, at which the op of the
* extracted cell failed at ss_cold.
alter @itest[acmag] = 1
ac lin 1 1m 1m
let zout = real(v(outp) - v(outn))
let go_ns = 2 / zout * 1e9
let go_pct = go_ns / gm0_ns * 100
echo "go_ns = $&go_ns"
echo "go_pct = $&go_pct"
.endc
.end
