* dac: binary-weighted I1 and fixed I2 from the unit sink, current steered

.subckt dac vdd vss vbn code3 code2 code1 code0 vb1 vb2

* switch drivers, one a bit
Xdrive0 vdd vss vbn code0 off0 on0 dac_driver
Xdrive1 vdd vss vbn code1 off1 on1 dac_driver
Xdrive2 vdd vss vbn code2 off2 on2 dac_driver
Xdrive3 vdd vss vbn code3 off3 on3 dac_driver

* I1 diode
Xdiode1 vb1 vb1 vdd vdd sg13_lv_pmos w=8u l=20u

* I1 base, 1.2 units in one device, switch held on
* Its switch is 0.23u, because the PCell draws a finger under 0.3u without contacts unless
* the width is on a 10 nm step.
Xbase1 tail_base1 vbn vss vss sg13_lv_nmos w=1.2u l=10u
Xsteer_base1 vb1 vdd tail_base1 vss sg13_lv_nmos w=0.23u l=0.13u

* Steering switches are scaled with the group weight, so every unit tail sits
* at the same voltage. The 10 um units still gain about 4 % per 100 mV of drain voltage.

* bit 0, one unit
Xunit0_0 tail0 vbn vss vss sg13_lv_nmos w=1u l=10u
Xsteer0 vb1 on0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u
Xdump0 vdd off0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u

* bit 1, two units
Xunit1_0 tail1 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit1_1 tail1 vbn vss vss sg13_lv_nmos w=1u l=10u
Xsteer1 vb1 on1 tail1 vss sg13_lv_nmos w=0.6u l=0.13u
Xdump1 vdd off1 tail1 vss sg13_lv_nmos w=0.6u l=0.13u

* bit 2, four units
Xunit2_0 tail2 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit2_1 tail2 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit2_2 tail2 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit2_3 tail2 vbn vss vss sg13_lv_nmos w=1u l=10u
Xsteer2 vb1 on2 tail2 vss sg13_lv_nmos w=1.2u l=0.13u
Xdump2 vdd off2 tail2 vss sg13_lv_nmos w=1.2u l=0.13u

* bit 3, eight units
Xunit3_0 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_1 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_2 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_3 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_4 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_5 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_6 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit3_7 tail3 vbn vss vss sg13_lv_nmos w=1u l=10u
Xsteer3 vb1 on3 tail3 vss sg13_lv_nmos w=2.4u l=0.13u
Xdump3 vdd off3 tail3 vss sg13_lv_nmos w=2.4u l=0.13u

* I2 diode
Xdiode2 vb2 vb2 vdd vdd sg13_lv_pmos w=4u l=10u

* I2 base
Xbase2 tail_base2 vbn vss vss sg13_lv_nmos w=1.2u l=10u
Xsteer_base2 vb2 vdd tail_base2 vss sg13_lv_nmos w=0.23u l=0.13u

* I2 eight units, a copy of bit 3 held at one so that I1 = I2 at code 8
Xunit8_0 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_1 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_2 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_3 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_4 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_5 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_6 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xunit8_7 tail8 vbn vss vss sg13_lv_nmos w=1u l=10u
Xsteer8 vb2 vdd tail8 vss sg13_lv_nmos w=2.4u l=0.13u
Xdump8 vdd vss tail8 vss sg13_lv_nmos w=2.4u l=0.13u

.ends dac

* Schmitt trigger and switch drive for one code pin, on = code and off = not code.
* A switch gate rises through a 2 um PMOS and falls through a one-unit sink on vbn into its
* own 38 fF, so the switch that turns on is up within a microsecond, the other lets go over
* several, and the tail always has a path. No node of the driver hangs on a current source
* alone, because ngspice's Newton steps threw such nodes to tens of volts at the switching
* instant and stopped the transient (see the note on the crossings).
.subckt dac_driver vdd vss vbn code off on

* input stacks, long to keep the shoot-through small while the pin crosses
Xupper1 upper code vdd vdd sg13_lv_pmos w=0.15u l=10u
Xupper2 low code upper vdd sg13_lv_pmos w=0.15u l=10u
Xlower1 lower code vss vss sg13_lv_nmos w=0.15u l=20u
Xlower2 low code lower vss sg13_lv_nmos w=0.15u l=20u

* hysteresis, the middle node of the stack that is off is pulled toward the other rail
Xlift vdd low lower vss sg13_lv_nmos w=0.15u l=20u
Xdrop upper low vss vdd sg13_lv_pmos w=0.15u l=20u

* stack middles
* Each middle is held only by a device in weak inversion when its stack turns on, so it gets
* a capacitor that bounds every Newton step. The top plate goes to vss, because the MIM's
* 55 mOhm series resistor on so weak a node made the .op at ss_cold fail gmin stepping.
Xupper_cap vss upper cap_cmim w=5u l=5u
Xlower_cap vss lower cap_cmim w=5u l=5u

* high = code, its pull-up long to limit the shoot-through
Xbuffer_p high low vdd vdd sg13_lv_pmos w=0.15u l=20u
Xbuffer_n high low vss vss sg13_lv_nmos w=0.15u l=0.13u

* steering switch gate
* The pull-up is 2 um long. At 20 um its gate capacitance kicked the switch gate 0.3 V
* above vdd when the driving node rose.
Xon_p on low vdd vdd sg13_lv_pmos w=0.15u l=2u
Xon_n on low on_drain vss sg13_lv_nmos w=0.15u l=0.13u
Xon_sink on_drain vbn vss vss sg13_lv_nmos w=0.5u l=5u
Xon_cap vss on cap_cmim w=5u l=5u

* dump switch gate
Xoff_p off high vdd vdd sg13_lv_pmos w=0.15u l=2u
Xoff_n off high off_drain vss sg13_lv_nmos w=0.15u l=0.13u
Xoff_sink off_drain vbn vss vss sg13_lv_nmos w=0.5u l=5u
Xoff_cap vss off cap_cmim w=5u l=5u
.ends dac_driver
