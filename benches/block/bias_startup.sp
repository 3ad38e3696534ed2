bias block: start-up from 10 us and 1 ms supply ramps, loaded as in the filter
.include $ROOT/benches/reference_replicas.sp
.param ramp=10u

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias vdd 0 vbp vbn bias
xcopy vdd vbp vbn xbias.rs xbias.fold xbias.mb xbias.start reference_replicas

* Filter load
* Unit widths (w=1u l=10u) with their drains where they sit in the filter: 86 of the gm tails on
* vbp near half the supply, and on vbn 60 of the gm sinks and tails low and 26 of the dac a PMOS
* diode below vdd. Drains held at the rails instead put 0.8 nA of gate current into vbn at ff_hot
* and starved the reference's level shift, which the filter never does (see the note on the bias layout).
xload_p drain_p vbp vdd vdd sg13_lv_pmos w=86u l=10u ng=86
ep drain_p 0 vdd 0 0.5
xload_n drain_n vbn 0 0 sg13_lv_nmos w=60u l=10u ng=60
en drain_n 0 vdd 0 0.25
xload_dac drain_dac vbn 0 0 sg13_lv_nmos w=26u l=10u ng=26
edac drain_dac 0 vdd 0 0.75

.control
save v(vdd) @n.xcopy.xpa.nsg13_lv_pmos[ids] @n.xcopy.xpb.nsg13_lv_pmos[ids] @n.xcopy.xnb.nsg13_lv_nmos[ids]

* Operating point
* The replicas give the currents of the diodes behind vbp (xpa) and vbn (xnb).
op
let iref_p = abs(@n.xcopy.xpa.nsg13_lv_pmos[ids])
let iref_n = abs(@n.xcopy.xnb.nsg13_lv_nmos[ids])
let iref_na = iref_p*1e9
let branch_ratio = iref_p/abs(@n.xcopy.xpb.nsg13_lv_pmos[ids])
echo "iref_na = $&iref_na"
echo "branch_ratio = $&branch_ratio"
set final_p = "$&iref_p"
set final_n = "$&iref_n"
set supply = "$&v(vdd)"

* Supply ramps
* Both start from every node at 0 V (uic) and are timed from the start of the ramp. A line
* that never comes within 10% of its operating point leaves no last crossing, so its measure
* fails and voids the run.
set worst = 0
foreach ramp 10u 1m
  alter @vsupply[pwl] = [ 0 0 $ramp $supply ]
  tran 1u 5m 0 2u uic
  let band_p = abs(abs(@n.xcopy.xpa.nsg13_lv_pmos[ids])/$final_p - 1)
  let band_n = abs(abs(@n.xcopy.xnb.nsg13_lv_nmos[ids])/$final_n - 1)
  meas tran settle_p when band_p=0.1 cross=last
  meas tran settle_n when band_n=0.1 cross=last
  let settle = settle_p
  if settle_n > settle_p
    let settle = settle_n
  end

  * A line that leaves the band again by the end of the run counts as never started.
  let last = length(band_p) - 1
  if band_p[last] > 0.1 or band_n[last] > 0.1
    let settle = 5m
  end
  let ramp_ms = settle*1e3
  echo "startup_{$ramp}s_ms = $&ramp_ms"
  if settle > $worst
    set worst = "$&settle"
  end
end
let startup_ms = $worst*1e3
echo "startup_ms = $&startup_ms"
.endc
.end
