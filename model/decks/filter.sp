mahogany-biquad model: transistor filter response
.include "{{header}}"
.include "{{netlist}}"
.include "{{biquad}}"
.param code={{code}}

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad
vsup vdd 0 {vdd}
{{replica}}

* source and load, as the ac bench
vvcm vcm_src 0 0.35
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

.control
set num_threads=1
set wr_vecnames
save v(outp) v(outn) v(inp_src) v(inn_src)
op
let iref = abs({{reference_a}})
let ratio = abs({{reference_a}}/{{reference_b}})
wrdata filter_op.txt iref ratio
destroy all
ac dec 50 1 100k
wrdata filter_ac.txt v(outp) v(outn) v(inp_src) v(inn_src)
.endc
.end
