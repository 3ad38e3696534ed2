dac_codes: I1 over the 16 codes, I2 and supply current
.include $ROOT/benches/reference_replicas.sp

* supplies
Vsup vdd 0 dc {vdd}
Vcell vdd_cell 0 dc {vdd}

* unit line vbn from the real reference
xbias vdd 0 vbp vbn bias
xreplica vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas

* code pins through 1 kOhm
Vcode3 pin3 0 dc 0
Vcode2 pin2 0 dc 0
Vcode1 pin1 0 dc 0
Vcode0 pin0 0 dc 0
Rcode3 pin3 code3 1k
Rcode2 pin2 code2 1k
Rcode1 pin1 code1 1k
Rcode0 pin0 code0 1k

Xdac vdd_cell 0 vbn code3 code2 code1 code0 vb1 vb2 dac

* four copies on each line, sized as the I1 and I2 copies in gm
Vload1 load1 0 dc 0.6
Xcopy1_0 load1 vb1 vdd vdd sg13_lv_pmos w=8u l=20u
Xcopy1_1 load1 vb1 vdd vdd sg13_lv_pmos w=8u l=20u
Xcopy1_2 load1 vb1 vdd vdd sg13_lv_pmos w=8u l=20u
Xcopy1_3 load1 vb1 vdd vdd sg13_lv_pmos w=8u l=20u
Vload2 load2 0 dc 0.6
Xcopy2_0 load2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u
Xcopy2_1 load2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u
Xcopy2_2 load2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u
Xcopy2_3 load2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u

.csparam vdd_level = {vdd}

.control
set num_threads=1

* code sweep; results go in vectors made before the first op, because a
* vector made after it lives in that op's plot and is gone at the next one
let i1 = vector(16)
let tail = vector(16)
let other = vector(2)
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = bit0*vdd_level
  let level1 = bit1*vdd_level
  let level2 = bit2*vdd_level
  let level3 = bit3*vdd_level
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  op
  let i1[code] = i(vload1)/4*1e9
  let tail[code] = min(min(v(xdac.tail0), v(xdac.tail1)), min(v(xdac.tail2), v(xdac.tail3)))
  let tail[code] = min(tail[code], min(v(xdac.tail_base1), v(xdac.tail8)))
  if code = 8
    let other[0] = i(vload2)/4*1e9
  end
  if code = 15
    let other[1] = -i(vcell)*1e9
  end
  let code = code + 1
end

* figures
let code = 0
while code < 16
  let i1_na = i1[code]
  echo "i1_na_code$&code = $&i1_na"
  let code = code + 1
end
let i1_min_step = vecmin(i1[1,15]/i1[0,14])
let i2_na = other[0]
let ratio8 = i1[8]/i2_na
let idd_na = other[1]
let c0_units = 15*i1[0]/(i1[15] - i1[0])
let tail_min_v = vecmin(tail)
let vbn_v = v(vbn)
let ref_vds_v = v(xbias.mb)
let iref_na = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids])*1e9
echo "i2_na = $&i2_na"
echo "ratio8 = $&ratio8"
echo "idd_na = $&idd_na"
echo "i1_min_step = $&i1_min_step"
echo "c0_units = $&c0_units"
echo "tail_min_v = $&tail_min_v"
echo "vbn_v = $&vbn_v"
echo "ref_vds_v = $&ref_vds_v"
echo "iref_na = $&iref_na"
.endc
.end
