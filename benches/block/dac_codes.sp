dac_codes: I1 over the 16 codes, I2 and supply current
.include $ROOT/benches/reference_replicas.sp

* supplies
Vsup vdd 0 dc {vdd}
Vcell vdd_cell 0 dc {vdd}

* unit line vbn from the real reference
xbias vdd 0 vbp vbn bias
xreplica vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas

* code pins through 1 kOhm, counting up one code every 0.4 ms with 1 us edges
* The codes are stepped in one transient rather than by an operating point each, because
* from scratch the operating point of the extracted cell at ss_cold failed at code 12.
.param slot=0.4m
* 16 slots, the length of the transient below
Vcode0 pin0 0 pulse(0 {vdd} {slot} 1u 1u {slot - 1u} {2*slot})
Vcode1 pin1 0 pulse(0 {vdd} {2*slot} 1u 1u {2*slot - 1u} {4*slot})
Vcode2 pin2 0 pulse(0 {vdd} {4*slot} 1u 1u {4*slot - 1u} {8*slot})
Vcode3 pin3 0 pulse(0 {vdd} {8*slot} 1u 1u {8*slot - 1u} {16*slot})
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

.csparam slot_time = {slot}

.control
set num_threads=1

* code sweep, each code read at the end of its slot
save all @n.xreplica.xpa.nsg13_lv_pmos[ids]
tran 2u 6.4m 0 2u
let i1 = vector(16)
let tail = vector(16)
let tail_wave = min(min(v(xdac.tail0), v(xdac.tail1)), min(v(xdac.tail2), v(xdac.tail3)))
let tail_wave = min(tail_wave, min(v(xdac.tail_base1), v(xdac.tail8)))
let load1 = i(vload1)
let code = 0
while code < 16
  let sample_time = (code + 1)*slot_time - 2u
  meas tran load1_at find load1 at=$&sample_time
  meas tran tail_at find tail_wave at=$&sample_time
  let i1[code] = load1_at/4*1e9
  let tail[code] = tail_at
  let code = code + 1
end
let sample_time = 9*slot_time - 2u
meas tran load2_at find i(vload2) at=$&sample_time
let sample_time = 16*slot_time - 2u
meas tran cell_at find i(vcell) at=$&sample_time
let other = vector(2)
let other[0] = load2_at/4*1e9
let other[1] = -cell_at*1e9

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
meas tran vbn_v find v(vbn) at=$&sample_time
meas tran ref_vds_v find v(xbias.mb) at=$&sample_time
meas tran reference_current find @n.xreplica.xpa.nsg13_lv_pmos[ids] at=$&sample_time
let iref_na = abs(reference_current)*1e9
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
