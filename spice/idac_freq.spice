.subckt idac_freq vdd vss iref f6 f5 f4 f3 f2 f1 f0 out

* UNIT DEVICE
* pfet_01v8 w=1 l=20 at 0.156 uA, sized for the DNL (sigma(I)/I near 0.8% a unit).
* Its gates make a line of about 43 pF, which the driver below holds. The m= on kit
* devices comes with the same mult=, which scales the kit's mismatch as for that many units.
*
* Every bit's switch is a saturated pfet_01v8 l=1 at the same current density (w = 1 um per
* unit), so it holds its unit's drain at one voltage whether it steers to out or to dump.
* The reference drains through the same kind of switch, so it sees the output units' VDS.
* reference: 64 units, gates on line, drains through an always-on switch into iref
xmr_0 sd line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
xmsr iref vss sd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
* base: 64 units always into out through an always-on switch
xmb_0 sb line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
xmsb out vss sb vdd sky130_fd_pr__pfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
* bit 0: 1 unit device into node s0; steered to out when f0 is high
xmu0_0 s0 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmso0 out f0_b s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsd0 dump f0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmip0 f0_b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin0 f0_b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1: 2 unit devices into node s1; steered to out when f1 is high
xmu1_0 s1 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xmso1 out f1_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsd1 dump f1 s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmip1 f1_b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin1 f1_b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2: 4 unit devices into node s2; steered to out when f2 is high
xmu2_0 s2 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xmso2 out f2_b s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd2 dump f2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmip2 f2_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin2 f2_b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3: 8 unit devices into node s3; steered to out when f3 is high
xmu3_0 s3 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xmso3 out f3_b s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsd3 dump f3 s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmip3 f3_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin3 f3_b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4: 16 unit devices into node s4; steered to out when f4 is high
xmu4_0 s4 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
xmso4 out f4_b s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmsd4 dump f4 s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmip4 f4_b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin4 f4_b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 5: 32 unit devices into node s5; steered to out when f5 is high
xmu5_0 s5 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
xmso5 out f5_b s5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmsd5 dump f5 s5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmip5 f5_b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin5 f5_b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 6: 64 unit devices into node s6; steered to out when f6 is high
xmu6_0 s6 line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
xmso6 out f6_b s6 vdd sky130_fd_pr__pfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xmsd6 dump f6 s6 vdd sky130_fd_pr__pfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.6 pd=128.6
xmip6 f6_b f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin6 f6_b f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* dump: NMOS diode to vss like the ictl load (2 x w=4 l=1), for 0 to 19.8 uA
xmdump0 dump dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2

* BIAS
* about 10 uA at tt from 108 kOhm of res_high_po into an NMOS diode
xrb1 vdd rb vss sky130_fd_pr__res_high_po w=0.35 l=58
xrb2 rb nb vss sky130_fd_pr__res_high_po w=0.35 l=58
xmbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbp pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LINE DRIVER
* Flipped-voltage follower. xm1 follows u with its source on the line, and the current it
* leaves in the y stack is mirrored 40 times by xm2 onto the line, so the line sees about
* 40 gm1 (near 4 mS at 19 uA) and xm2 can sink 40 times the stack bias.
xmib y pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm1 y u line vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* lvt top diode lifts y above the line (0.3 V at ss, ff line near 0.82 V) at little cost of headroom
xmyt y y ym vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmyb ym ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm2 line ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=40 mult=40
* plain follower beside xm1: the follower can only source the stack bias, this one lifts a low line fast
xmfu vdd u line vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* TRACKING
* u = VDD - VSG(unit) + VGS(xm1): a pfet w=2 l=1 at 5 uA has the unit's VSG within 15 mV
* at every corner, and xmnr is half of xm1 at half its current
xmsa a nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpr a a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnr u u a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* REFERENCE LOOP
* The pin's voltage, sensed by xms, steers current into u. The loop's dominant pole is the
* pin (bench 1 pF plus xcp). The reference units' charge partition feeds the line's
* voltage into iref through about 3 pF, a right-half-plane zero near 3.4 MHz, so the
* gain is cut by xrs and the pin loaded by xcp to cross over near 1.4 MHz.
xms z iref ms vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrs ms vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xmz z z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmz2 u z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcp iref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* PIN HELPERS
* Drain the pin while xms carries more than about twice its operating current
* (7.5 uA against 3 to 4 uA), which happens only after the line has been held low. The pin
* would otherwise come down at the outside 10 uA alone. xmdis is off at the operating point.
xmq qd z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqs qd nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmdis iref qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Charge the pin while xms carries less than about half its operating current (2 uA),
* which happens only while the pin is far below its operating voltage after the ramp.
* The reference alone charges it late, because sd sits near VSS until the line comes down.
xmq2 qc z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmqs2 qc nb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 as=0.232 ad=0.232 ps=2.18 pd=2.18
xmchg iref qc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Hold sd near VSS at worst. With the pin low the switch is off, and a falling line
* otherwise drags the floating sd tens of volts negative through the units' charge partition.
xmcl vdd nb sd vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RAMP HOLD
* While VDD rises near 9 V/us, 2 pF into 50 kOhm puts det near 0.9 V and xmpo holds the line,
* because the units' gates would otherwise ride up with VDD faster than xm2 can sink.
* det decays with 100 ns after the ramp.
xcd vdd det sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrd det vss vss sky130_fd_pr__res_high_po w=0.35 l=54
xmpo hd det vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
* xmpo pulls through a pfet follower, so the line stops near one VSG(xmh) above VSS (0.55 V at
* tt) and not at VSS. The rising line lifts hb through the 1.7 pF gate of xmh and xmhs drains
* it again, so the hold engages only near the end of the ramp.
xmh line hb hd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 as=58.0 ad=58.0 ps=400.58 pd=400.58
xmhs hb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends idac_freq
