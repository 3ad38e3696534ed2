mahogany-biquad model: gm cell with shorted outputs, 16 codes
.include "{{header}}"
.include "{{netlist}}"
.csparam vdd_level = {{vdd}}
.option sparse

* supply, reference and code DAC
vsup vdd 0 {{vdd}}
xbias vdd 0 vbp vbn bias
{{replica}}
xdac vdd 0 vbn code3 code2 code1 code0 vb1 vb2 dac

* code pins through 1 kOhm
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

* differential input straight from the sources, inp through an ammeter
vdiff diff 0 dc 0 ac 1
eip ipx ref diff 0 0.5
vmeter ipx inp 0
ein inn ref diff 0 -0.5

* Outputs shorted, so the CMFB still sets their common mode. The short's current is read
* through a noiseless CCVS, because a sense resistor would add its own noise.
vshort outp outn 0
hsense sense 0 vshort 1

xgm vdd 0 inp inn outp outn vcm vbp vbn vb1 vb2 gm

.control
set num_threads=1
set wr_vecnames
* .noise runs only with its own vectors saved as well
save i(vshort) i(vmeter) inoise_spectrum onoise_spectrum inoise_total onoise_total
let level = vector(4)

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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

  * reference
  op
  let iref = abs({{reference_a}})
  let ratio = abs({{reference_a}}/{{reference_b}})
  wrdata short_op_{$c}.txt iref ratio
  destroy all

  * Both halves of the transfer curve start at zero, since an operating point taken
  * far from balance can fail and fall back to a transient one in the wrong state.
  dc vdiff 0 {{dc_span}} {{dc_step}}
  wrdata short_dc_up_{$c}.txt i(vshort)
  destroy all
  dc vdiff 0 -{{dc_span}} -{{dc_step}}
  wrdata short_dc_down_{$c}.txt i(vshort)
  destroy all

  ac dec {{points}} {{ac_start}} {{ac_stop}}
  wrdata short_input_{$c}.txt i(vmeter) i(vshort)
  destroy all

  noise v(sense) vdiff dec {{points}} {{noise_start}} {{noise_stop}}
  setplot previous
  wrdata short_noise_{$c}.txt inoise_spectrum
  destroy all
end
.endc
.end
