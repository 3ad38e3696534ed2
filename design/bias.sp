* bias: PMOS weak-inversion beta multiplier with rppd, unit gate lines vbp and vbn

.subckt bias vdd vss vbp vbn

* Core resistor
* About 2 MOhm of rppd as twelve series bars of w=0.5u, so no single bar is longer than 350 um.
* The bars sit over an n-well on vdd, because the string spans only vdd to vdd - 0.3 V. Over
* the substrate the body-to-bulk voltage left the model's range (vmax warnings), and the
* filter's .op and slow supply ramps failed on the string's nodes.
xr1  vdd  r1   vdd rppd w=0.5u l=337u b=0
xr2  r1   r2   vdd rppd w=0.5u l=337u b=0
xr3  r2   r3   vdd rppd w=0.5u l=337u b=0
xr4  r3   r4   vdd rppd w=0.5u l=337u b=0
xr5  r4   r5   vdd rppd w=0.5u l=337u b=0
xr6  r5   r6   vdd rppd w=0.5u l=337u b=0
xr7  r6   r7   vdd rppd w=0.5u l=337u b=0
xr8  r7   r8   vdd rppd w=0.5u l=337u b=0
xr9  r8   r9   vdd rppd w=0.5u l=337u b=0
xr10 r9   r10  vdd rppd w=0.5u l=337u b=0
xr11 r10  r11  vdd rppd w=0.5u l=337u b=0
xr12 r11  rs   vdd rppd w=0.5u l=337u b=0

* PMOS pair, ratio 8
* Eight and sixty-four fingers of the unit (w=1u l=10u), so a unit PMOS on vbp carries Iref/8.
xpa vbp vbp vdd vdd sg13_lv_pmos w=8u l=10u ng=8
* Own n-well tied to its source, so it sees no body effect.
xpb fold vbp rs rs sg13_lv_pmos w=64u l=10u ng=64

* NMOS mirror
* The kit's long NMOS gain about 25% of current from 0.15 to 0.6 V of drain in weak inversion,
* so both mirror devices sit under identical cascodes with their gates on vbp. Their drains
* then stay near vbp less one cascode VGS, close to where a unit on vbn into a PMOS diode sits.
xna ma vbn vss vss sg13_lv_nmos w=8u l=10u ng=8
xnb mb vbn vss vss sg13_lv_nmos w=8u l=10u ng=8
* One unit each at Iref, so the cascode VGS stays above 4VT at ff_hot.
xcasa vbp vbp ma vss sg13_lv_nmos w=1u l=10u
xcasb fold vbp mb vss sg13_lv_nmos w=1u l=10u

* Diode connection of xnb
* A common-gate PMOS from fold into vbn closes the diode loop and holds fold one VSG above mb,
* which keeps xcasb saturated and leaves xpb enough drain voltage.
xlevel vbn mb fold fold sg13_lv_pmos w=4u l=10u ng=4
* Sink for the level-shift current, about 1 nA. It is taken from the xpb branch, which lowers Iref
* by about 1.5%, and its low VDS only moves that small current.
xsink vbn vbn vss vss sg13_lv_nmos w=1u l=80u

* Start-up
* xsense pulls start high once the core runs, against the VGS=0 leakage of xclear, and xinject
* then sits at VSG near zero. With the core off, xclear holds start low and xinject feeds vbn.
xsense start vbp vdd vdd sg13_lv_pmos w=1u l=10u
xclear start vss vss vss sg13_lv_nmos w=0.15u l=10u
xinject vbn start vdd vdd sg13_lv_pmos w=0.15u l=10u
* Holds start low while vdd ramps, against the coupling through xsense and xinject.
xhold start vss cap_cmim w=8u l=8u

.ends bias
