* Toy corner for the model tests: ideal capacitors in place of the kit's
.temp 27
.param vdd=1.2

* 1.5 fF/um2, area only
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {w*l*1.5e-3}
.ends cap_cmim

.subckt cparasitic plus minus c=0
c1 plus minus {c}
.ends cparasitic
