* gm: degenerated PMOS pair, translinear variable-gain mirror, common-mode feedback
.subckt gm vdd vss inp inn outp outn vcm vbp vbn vb1 vb2

* tail sources, 10.75 units each
* The last half unit keeps the code-0 output branch above 2 nA at sf, 1.08 V, -40 C.
xtailp sp vbp vdd vdd sg13_lv_pmos w=9u l=10u ng=9
xtailpf sp vbp vdd vdd sg13_lv_pmos w=1.75u l=10u
xtailn sn vbp vdd vdd sg13_lv_pmos w=9u l=10u ng=9
xtailnf sn vbp vdd vdd sg13_lv_pmos w=1.75u l=10u

* input pair
xinp d2p inp sp sp sg13_lv_pmos w=10u l=10u
xinn d2n inn sn sn sg13_lv_pmos w=10u l=10u

* degeneration, two halves
* w=9u gives 1+D about 1.9 and Gm about 450 nS at code 8. More degeneration met the
* distortion target easily but took the input noise over its limit.
xdegp mid degate sp sp sg13_lv_pmos w=9u l=10u
xdegn mid degate sn sn sg13_lv_pmos w=9u l=10u

* degeneration gate bias
* A scaled copy of the input device hangs from the midpoint, so the gate sits at the input
* common mode. With the gate on vcm instead, Gm followed the input common mode
* exponentially, and common-mode offsets from mismatch turned into gain errors of several dB.
* The replica is a series stack of two, and its sink two parallel stacks of two units, so
* both have four times the area of a unit, which halves their share of the Gm spread between
* cells. The sink keeps the unit's width, because a stack of w=2u devices ran 11% above a unit
* at ss_cold.
xrep degate degate repm mid sg13_lv_pmos w=2.4u l=10u
xrepb repm degate mid mid sg13_lv_pmos w=2.4u l=10u
xrepsink degate vbn repsa vss sg13_lv_nmos w=1u l=10u
xrepsinkb repsa vbn vss vss sg13_lv_nmos w=1u l=10u
xrepsinkc degate vbn repsb vss sg13_lv_nmos w=1u l=10u
xrepsinkd repsb vbn vss vss sg13_lv_nmos w=1u l=10u

* translinear loop, side p
* M2 and M3 are self-cascoded pairs. A plain w=1u l=10u NMOS here carries about 27% more
* current at 0.9 V of drain than at 0.3 V, and the wide upper device holds the long lower
* one at a fixed drain voltage. The lower device at W/L 0.076 keeps M2 near weak inversion,
* so the code-0 output branch is not starved. Wider puts the gate of M3 under 30 mV at ff_hot.
xm2p d2p g2p m2p vss sg13_lv_nmos w=16u l=2u
xm2pb m2p g2p vss vss sg13_lv_nmos w=3.4u l=45u
* l=40u keeps d2p above 4VT at ff_hot with the wider M2
xm4p vdd d2p g2p vss sg13_lv_nmos w=0.15u l=40u
xs2p g2p vbn vss vss sg13_lv_nmos w=1u l=10u
* I1 copies at four times the area of the DAC's unit diode, which is drawn the same
xi1p ap vb1 vdd vdd sg13_lv_pmos w=8u l=20u
* M7 runs at I2/4 from a stack of four copies, with W/L/4 as a stack of four followers,
* so K is unchanged and the follower current falls by 3/4 of I2. M6 keeps all of I1,
* because I1/4 at code 0 would fall under the 2 nA branch floor.
xi2p i2pa vb2 vdd vdd sg13_lv_pmos w=4u l=10u
xi2pb i2pb vb2 i2pa vdd sg13_lv_pmos w=4u l=10u
xi2pc i2pc vb2 i2pb vdd sg13_lv_pmos w=4u l=10u
xi2pd ap vb2 i2pc vdd sg13_lv_pmos w=4u l=10u
xm6p vss g2p ap ap sg13_lv_pmos w=2u l=20u
xm7p m7pa g3p ap ap sg13_lv_pmos w=2u l=20u
xm7pb m7pb g3p m7pa ap sg13_lv_pmos w=2u l=20u
xm7pc m7pc g3p m7pb ap sg13_lv_pmos w=2u l=20u
xm7pd d7p g3p m7pc ap sg13_lv_pmos w=2u l=20u
xs7p d7p vn2 s7p vss sg13_lv_nmos w=10u l=10u
xs7pb s7p vn2 vss vss sg13_lv_nmos w=3u l=60u
* M5 runs at two units, because its sink sits at the gate of M3, about 25 mV at ff_hot
* with the wcs resistor, where one unit fell to 1.6 nA. M5 is twice as wide, so d7p
* keeps its level. l=80u keeps d7p above 4VT at ff_hot.
xm5p vdd d7p g3p vss sg13_lv_nmos w=0.3u l=80u
xs3p g3p vbn vss vss sg13_lv_nmos w=2u l=10u
xm3p outp g3p m3p vss sg13_lv_nmos w=16u l=2u
xm3pb m3p g3p vss vss sg13_lv_nmos w=3.4u l=45u

* translinear loop, side n
xm2n d2n g2n m2n vss sg13_lv_nmos w=16u l=2u
xm2nb m2n g2n vss vss sg13_lv_nmos w=3.4u l=45u
xm4n vdd d2n g2n vss sg13_lv_nmos w=0.15u l=40u
xs2n g2n vbn vss vss sg13_lv_nmos w=1u l=10u
xi1n an vb1 vdd vdd sg13_lv_pmos w=8u l=20u
xi2n i2na vb2 vdd vdd sg13_lv_pmos w=4u l=10u
xi2nb i2nb vb2 i2na vdd sg13_lv_pmos w=4u l=10u
xi2nc i2nc vb2 i2nb vdd sg13_lv_pmos w=4u l=10u
xi2nd an vb2 i2nc vdd sg13_lv_pmos w=4u l=10u
xm6n vss g2n an an sg13_lv_pmos w=2u l=20u
xm7n m7na g3n an an sg13_lv_pmos w=2u l=20u
xm7nb m7nb g3n m7na an sg13_lv_pmos w=2u l=20u
xm7nc m7nc g3n m7nb an sg13_lv_pmos w=2u l=20u
xm7nd d7n g3n m7nc an sg13_lv_pmos w=2u l=20u
xs7n d7n vn2 s7n vss sg13_lv_nmos w=10u l=10u
xs7nb s7n vn2 vss vss sg13_lv_nmos w=3u l=60u
xm5n vdd d7n g3n vss sg13_lv_nmos w=0.3u l=80u
xs3n g3n vbn vss vss sg13_lv_nmos w=2u l=10u
xm3n outn g3n m3n vss sg13_lv_nmos w=16u l=2u
xm3nb m3n g3n vss vss sg13_lv_nmos w=3.4u l=45u

* follower bypass
* Each level-shift follower forms a second pole inside its diode loop, which rang at
* 80 kHz with 13 dB of Gm peaking. These capacitors short the followers above 20 kHz.
* The M5 pair is larger, because M5 at two units moved the loop's poles, and at 20 um the
* differential step at code 15 overshot by 26% at ff_cold. At 28 um the M7 diode loop kept
* 43 degrees at ff_cold, and at 40 um it keeps 59 on the schematic.
xcbp d2p g2p cap_cmim w=20u l=20u
xcbn d2n g2n cap_cmim w=20u l=20u
xcdp d7p g3p cap_cmim w=40u l=40u
xcdn d7n g3n cap_cmim w=40u l=40u

* I2 sink line
* The M7 sinks copy I2 from vb2 rather than from vbn, so that K = 1 at code 8 does not
* rest on vbn units matching the DAC's I2. Four stacked copies give I2/4, which the M7
* sinks copy 1:1. The long lower devices here and in the M7 sinks set K directly, and
* a sink's error counts 1.25 times in K, so they are lengthened rather than widened.
* Wider, at l=40u, they left dr under 4VT at ff_hot.
xr2a r2a vb2 vdd vdd sg13_lv_pmos w=4u l=10u
xr2b r2b vb2 r2a vdd sg13_lv_pmos w=4u l=10u
xr2c r2c vb2 r2b vdd sg13_lv_pmos w=4u l=10u
xr2d dr vb2 r2c vdd sg13_lv_pmos w=4u l=10u
xrd dr vn2 mr vss sg13_lv_nmos w=10u l=10u
xrdb mr vn2 vss vss sg13_lv_nmos w=3u l=60u
xrf vdd dr vn2 vss sg13_lv_nmos w=0.15u l=40u
xrs vn2 vbn vss vss sg13_lv_nmos w=1u l=10u

* sink line bypass
* The follower drives the gates of every vn2 sink, a second pole close to the line's
* crossover. Without xcrp the line kept about 1 degree of margin and rang at 55 to 70 kHz
* after a supply kick, and with the lower sinks at w=4u l=80u it oscillated on the
* schematic. At 40 um the
* margin is 78 degrees at tt on the schematic, and 28 um gave 66 degrees.
xcrp dr vn2 cap_cmim w=40u l=40u

* output loads
xlp lp cmg vdd vdd sg13_lv_pmos w=5u l=10u
xcp outp vcm lp vdd sg13_lv_pmos w=2u l=10u
xln ln cmg vdd vdd sg13_lv_pmos w=5u l=10u
xcn outn vcm ln vdd sg13_lv_pmos w=2u l=10u

* common-mode clamps
* A slow supply ramp leaves the outputs near vdd with only the code-0 sink to pull them
* down, which took 6 ms at ss_cold. These conduct only once an output is a threshold above
* vcm, and leak picoamperes in normal operation.
xclp vss vcm outp outp sg13_lv_pmos w=0.15u l=40u
xcln vss vcm outn outn sg13_lv_pmos w=0.15u l=40u

* common-mode feedback
xtas tas vbn vss vss sg13_lv_nmos w=1u l=10u
xtar tar vbn vss vss sg13_lv_nmos w=1u l=10u
xtbs tbs vbn vss vss sg13_lv_nmos w=1u l=10u
xtbr tbr vbn vss vss sg13_lv_nmos w=1u l=10u
xsa cmx outp tas vss sg13_lv_nmos w=2u l=10u
xra cmg vcm tar vss sg13_lv_nmos w=2u l=10u
xsb cmx outn tbs vss sg13_lv_nmos w=2u l=10u
xrb cmg vcm tbr vss sg13_lv_nmos w=2u l=10u
* degeneration lowers the loop gm so that the Miller capacitors stay small
* At l=50u a half, the loop rang for milliseconds at ss_cold and code 15.
* Each half's gate follows the input beside it, so that a pair answers +x and -x
* alike and a differential swing does not shift the output common mode.
xda1 tas outp mida vss sg13_lv_nmos w=0.5u l=100u
xda2 mida vcm tar vss sg13_lv_nmos w=0.5u l=100u
xdb1 tbs outn midb vss sg13_lv_nmos w=0.5u l=100u
xdb2 midb vcm tbr vss sg13_lv_nmos w=0.5u l=100u
xmx cmx cmx vdd vdd sg13_lv_pmos w=1u l=10u
xmm cmg cmx vdd vdd sg13_lv_pmos w=1u l=10u

* CMFB compensation
xccp cmg outp cap_cmim w=25u l=25u
xccn cmg outn cap_cmim w=25u l=25u

.ends gm
