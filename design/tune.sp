* tune: replica integrator of the tuning loop, with its Vt and Vth divider

.subckt tune vdd vss vcm vbp vbn vb1 vb2 en rst chop hold vop von vthp vthn

* enable phases
* The pass switches and the rail pulls of a line take non-overlapping phases, so that a
* shared line never sees a path to a rail, even for a gate delay. The gates drive a few fF,
* so their NMOS are minimum size, where the kit's NMOS also leaks least.
xen_invert_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xen_invert_p en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xen_buffer_n en_buffered en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xen_buffer_p en_buffered en_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xon_na on en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_nb on idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_pa on_stack en_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xon_pb on idle on_stack vdd sg13_lv_pmos w=0.3u l=0.5u
xidle_na idle en_buffered vss vss sg13_lv_nmos w=0.3u l=0.13u
xidle_nb idle on vss vss sg13_lv_nmos w=0.3u l=0.13u
xidle_pa idle_stack en_buffered vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xidle_pb idle on idle_stack vdd sg13_lv_pmos w=0.3u l=0.5u
xon_invert_n on_b on vss vss sg13_lv_nmos w=0.3u l=0.13u
xon_invert_p on_b on vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xidle_invert_n idle_b idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xidle_invert_p idle_b idle vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* isolation of the PMOS gate lines
* l=4u keeps the leakage of an off pass switch into a shared line near 14 pA at ff_hot,
* under 1% of I1 at code 0. A line only charges the replica's gates, so the on resistance
* is free. The pulls are short, because at l=4u each drew 40 pA of gate current while idle.
xpass_vbp vbp on_b vbp_replica vdd sg13_lv_pmos w=0.15u l=4u
xpull_vbp vbp_replica idle_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xpass_vb1 vb1 on_b vb1_replica vdd sg13_lv_pmos w=0.15u l=4u
xpull_vb1 vb1_replica idle_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xpass_vb2 vb2 on_b vb2_replica vdd sg13_lv_pmos w=0.15u l=4u
xpull_vb2 vb2_replica idle_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* isolation of vbn
* The kit's NMOS leaks more at longer l (1.9 nA at l=0.5u, ff_hot, VGS=0), so these are
* short and stacked, under 0.1 nA at ff_hot.
xpass_vbn vbn on vbn_pass vss sg13_lv_nmos w=0.3u l=0.13u
xpass_vbn_stack vbn_pass on vbn_replica vss sg13_lv_nmos w=0.3u l=0.13u
xpull_vbn vbn_replica idle vbn_pull vss sg13_lv_nmos w=0.3u l=0.13u
xpull_vbn_stack vbn_pull idle vss vss sg13_lv_nmos w=0.3u l=0.13u

* isolation of vcm, and the idle replica's outputs
* With its vcm and outputs left floating, the idle replica kept its output branches and its
* CMFB running on the charge of its own nodes, which leaked away over tens of milliseconds
* (10 nA 3 ms after power-up at tt). With vcm at vdd and the outputs at vss it settles
* within a millisecond.
xpass_vcm vcm on vcm_pass vss sg13_lv_nmos w=0.3u l=0.13u
xpass_vcm_stack vcm_pass on vcm_replica vss sg13_lv_nmos w=0.3u l=0.13u
xpull_vcm vcm_replica idle_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xpull_outp outp idle outp_pull vss sg13_lv_nmos w=0.3u l=0.13u
xpull_outp_stack outp_pull idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xpull_outn outn idle outn_pull vss sg13_lv_nmos w=0.3u l=0.13u
xpull_outn_stack outn_pull idle vss vss sg13_lv_nmos w=0.3u l=0.13u

* replica
xreplica vdd vss inp inn outp outn vcm_replica vbp_replica vbn_replica vb1_replica vb2_replica gm

* Vt and Vth divider
* Twenty units on each side carry 2.5 times the reference, about 80 nA, through four
* sections of two bars. Vt spans the middle two sections and Vth all four, so Vth/Vt is
* exactly 2. The midpoint sits on vcm and takes only the difference of the two sources.
* Bars stay under 350 um, as in bias.
xsource vthp vbp_replica vdd vdd sg13_lv_pmos w=20u l=10u ng=20
xr1 vthp r1 vss rppd w=0.5u l=340u b=0
xr2 r1 vtp vss rppd w=0.5u l=340u b=0
xr3 vtp r3 vss rppd w=0.5u l=340u b=0
xr4 r3 vcm vss rppd w=0.5u l=340u b=0
xr5 vcm r5 vss rppd w=0.5u l=340u b=0
xr6 r5 vtn vss rppd w=0.5u l=340u b=0
xr7 vtn r7 vss rppd w=0.5u l=340u b=0
xr8 r7 vthn vss rppd w=0.5u l=340u b=0
* The sink leaks 1.5 nA out of vcm at VGS=0, so a stacked switch opens its drain while idle.
xsink_switch vthn on sink_stack vss sg13_lv_nmos w=0.3u l=0.13u
xsink_switch_stack sink_stack on sink_drain vss sg13_lv_nmos w=0.3u l=0.13u
xsink sink_drain vbn_replica vss vss sg13_lv_nmos w=20u l=10u ng=20

* chopper phases, non-overlapping
xchop_invert_n chop_b chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xchop_invert_p chop_b chop vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xchop_buffer_n chop_buffered chop_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xchop_buffer_p chop_buffered chop_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xdirect_na direct chop_buffered vss vss sg13_lv_nmos w=0.3u l=0.13u
xdirect_nb direct cross vss vss sg13_lv_nmos w=0.3u l=0.13u
xdirect_pa direct_stack chop_buffered vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xdirect_pb direct cross direct_stack vdd sg13_lv_pmos w=0.3u l=0.5u
xcross_na cross chop_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xcross_nb cross direct vss vss sg13_lv_nmos w=0.3u l=0.13u
xcross_pa cross_stack chop_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xcross_pb cross direct cross_stack vdd sg13_lv_pmos w=0.3u l=0.5u

* input chopper
xin_direct_p vtp direct inp vss sg13_lv_nmos w=0.5u l=0.13u
xin_direct_n vtn direct inn vss sg13_lv_nmos w=0.5u l=0.13u
xin_cross_p vtn cross inp vss sg13_lv_nmos w=0.5u l=0.13u
xin_cross_n vtp cross inn vss sg13_lv_nmos w=0.5u l=0.13u

* hold phases
* While hold is high Ct floats and the replica's outputs are shorted, so the chopper can
* change state and the replica can settle without integrating its transient. The output
* switches open before the short closes, and the short opens before they close.
xhold_invert_n hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold_invert_p hold_b hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xhold_buffer_n hold_buffered hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold_buffer_p hold_buffered hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xdirect_invert_n direct_b direct vss vss sg13_lv_nmos w=0.3u l=0.13u
xdirect_invert_p direct_b direct vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xcross_invert_n cross_b cross vss vss sg13_lv_nmos w=0.3u l=0.13u
xcross_invert_p cross_b cross vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xout_direct_na out_direct direct_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xout_direct_nb out_direct hold_buffered vss vss sg13_lv_nmos w=0.3u l=0.13u
xout_direct_pa out_direct_stack direct_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xout_direct_pb out_direct hold_buffered out_direct_stack vdd sg13_lv_pmos w=0.3u l=0.5u
xout_cross_na out_cross cross_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xout_cross_nb out_cross hold_buffered vss vss sg13_lv_nmos w=0.3u l=0.13u
xout_cross_pa out_cross_stack cross_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xout_cross_pb out_cross hold_buffered out_cross_stack vdd sg13_lv_pmos w=0.3u l=0.5u
xshort_na short out_direct vss vss sg13_lv_nmos w=0.3u l=0.13u
xshort_nb short out_cross vss vss sg13_lv_nmos w=0.3u l=0.13u
xshort_nc short hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xshort_pa short_upper out_direct vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xshort_pb short_lower out_cross short_upper vdd sg13_lv_pmos w=0.3u l=0.5u
xshort_pc short hold_b short_lower vdd sg13_lv_pmos w=0.3u l=0.5u

* output chopper and hold short
* The switches carry the replica's output current, about 12 nA, so their 12 kOhm at
* ss_cold costs nothing. Short channels keep their channel charge small.
xout_direct_p outp out_direct vop vss sg13_lv_nmos w=0.5u l=0.13u
xout_direct_n outn out_direct von vss sg13_lv_nmos w=0.5u l=0.13u
xout_cross_p outp out_cross von vss sg13_lv_nmos w=0.5u l=0.13u
xout_cross_n outn out_cross vop vss sg13_lv_nmos w=0.5u l=0.13u
xshort outp short outn vss sg13_lv_nmos w=0.5u l=0.13u

* integrating capacitor
* 20 pF, the top of the range, keeps the replica's own output capacitance (about 1 pF a
* side) a small share of Ct. Two antiparallel halves give both outputs one plate of each.
xct_a vop von cap_cmim w=81.6u l=81.6u
xct_b von vop cap_cmim w=81.6u l=81.6u

* reset of Ct
xrst_invert_n rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xrst_invert_p rst_b rst vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xrst_buffer_n rst_buffered rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xrst_buffer_p rst_buffered rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
* 12 kOhm at ss_cold empties Ct in a few microseconds, and its channel holds under 1 fC.
xreset vop rst_buffered von vss sg13_lv_nmos w=0.5u l=0.13u

.ends tune
