mahogany-biquad model: gm cell with free outputs, 16 codes
.include "{{header}}"
.include "{{netlist}}"
.csparam vdd_level = {{vdd}}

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

* common-mode reference, inputs held on it
vref ref 0 0.35
rvcm ref vcm 10k
vinp inp ref 0
vinn inn ref 0

* differential test current into outp and out of outn, CMFB closed
itest outn outp dc 0 ac 1

xgm vdd 0 inp inn outp outn vcm vbp vbn vb1 vb2 gm

.control
set num_threads=1
set wr_vecnames
save v(outp) v(outn)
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

  * reference and output levels
  op
  let iref = abs({{reference_a}})
  let ratio = abs({{reference_a}}/{{reference_b}})
  let outp_dc = v(outp)
  let outn_dc = v(outn)
  wrdata free_op_{$c}.txt iref ratio outp_dc outn_dc
  destroy all

  ac dec {{points}} {{ac_start}} {{ac_stop}}
  wrdata free_output_{$c}.txt v(outp) v(outn)
  destroy all
end
.endc
.end
