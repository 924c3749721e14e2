.subckt idac_freq vdd vss iref f6 f5 f4 f3 f2 f1 f0 out

* REFERENCE
* The pin diode and its copies are pfet_01v8 and their cascodes lvt, all gated from the pin.
* The lower Vt of the cascodes leaves each copy about 0.35 V of VSD that does not follow
* VDD. With lvt copies the same cascodes left them at the edge of triode.
* xmbase gives the base current less what xmnb adds. xmfold is 4% over twice the pin diode,
* so the ladder keeps about 42 uA at fast, where its split error grows at lower overdrive.
xmpin iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmbase xb iref vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=1 as=3.393 ad=3.393 ps=23.98 pd=23.98
xmbc out iref xb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmfold xf iref vdd vdd sky130_fd_pr__pfet_01v8 w=33.3 l=1 as=9.657 ad=9.657 ps=67.18 pd=67.18
xmfc fold iref xf vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58

* FOLD AND SINK
* Each NMOS copy is a pair with one gate, nfet_01v8 below and nfet_01v8_lvt above. The lvt
* device holds the lower drain near 0.1 V in the diode and in every copy alike, because
* n6 follows VDD and sits only about 0.2 V above VSS at slow and 1.62 V.
xmfd nfd fold vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xmfdc fold fold nfd vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xmsink ns fold vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 as=69.6 ad=69.6 ps=480.58 pd=480.58
xmsc n6 fold ns vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 as=69.6 ad=69.6 ps=480.58 pd=480.58

* TERMINALS
* The dump is VDD and the output terminal sits one lvt VSG below it, above the ladder's
* pinch-off at every corner. Every switch is then saturated, so the difference between the
* two terminals moves almost no current. A dump diode beside xmlo would sit below pinch-off
* at slow while it carries the whole ladder current.
* The ladder's LSB is twice the output's, so xmout is about half of xmlo.
xmlo lo lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xmout xo lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30.5 l=1.5 as=8.845 ad=8.845 ps=61.58 pd=61.58
* Gated from the pin like the other PMOS cascodes. xmout's VSD then changes with the code but
* not with VDD.
xmoc out iref xo vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
* xmnb keeps 5 uA in lo at every code. Without it lo idles at zero current at F = 0 and
* recovers from a step to a low code only by the diode's subthreshold current, which left
* the output 3.5% high 0.1 us after a step from 64 to 0 at slow.
xmnb nnb fold vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmnbc lo fold nnb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

* LADDER
* Units of nfet_01v8 w=3.4 l=5.8 with their gates at VDD, 40 uA out of n6. The channel charge
* left after a supply ramp drains through the sink, so the ladder takes four times IREF and
* its units are as short as the DNL allows.
* With saturated switches the kit's model does not split exactly: each leg takes 1% (0 C)
* to 2% (100 C) more than the rest of the ladder. The series units are widened to cancel
* it midway between the slow and fast corners.

* bit 6
xmu6 m6 vdd n6 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo6 lo f6 m6 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd6 vdd f6_b m6 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms6 n5 vdd n6 vss sky130_fd_pr__nfet_01v8 w=3.45 l=5.8 as=1 ad=1 ps=7.48 pd=7.48
xmip6 f6_b f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin6 f6_b f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 5
xmu5 m5 vdd n5 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo5 lo f5 m5 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd5 vdd f5_b m5 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms5 n4 vdd n5 vss sky130_fd_pr__nfet_01v8 w=3.525 l=5.8 as=1.022 ad=1.022 ps=7.63 pd=7.63
xmip5 f5_b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin5 f5_b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 4
xmu4 m4 vdd n4 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo4 lo f4 m4 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd4 vdd f4_b m4 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms4 n3 vdd n4 vss sky130_fd_pr__nfet_01v8 w=3.615 l=5.8 as=1.048 ad=1.048 ps=7.81 pd=7.81
xmip4 f4_b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin4 f4_b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3
xmu3 m3 vdd n3 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo3 lo f3 m3 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd3 vdd f3_b m3 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms3 n2 vdd n3 vss sky130_fd_pr__nfet_01v8 w=3.67 l=5.8 as=1.064 ad=1.064 ps=7.92 pd=7.92
xmip3 f3_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin3 f3_b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2
xmu2 m2 vdd n2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo2 lo f2 m2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd2 vdd f2_b m2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=3.69 l=5.8 as=1.07 ad=1.07 ps=7.96 pd=7.96
xmip2 f2_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin2 f2_b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1
xmu1 m1 vdd n1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo1 lo f1 m1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd1 vdd f1_b m1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xms1 n0 vdd n1 vss sky130_fd_pr__nfet_01v8 w=3.7 l=5.8 as=1.073 ad=1.073 ps=7.98 pd=7.98
xmip1 f1_b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin1 f1_b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 0
xmu0 m0 vdd n0 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmo0 lo f0 m0 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmd0 vdd f0_b m0 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmip0 f0_b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin0 f0_b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* termination, always to the dump
xmt0 mt vdd n0 vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
xmt1 vdd vdd mt vss sky130_fd_pr__nfet_01v8 w=3.4 l=5.8 as=0.986 ad=0.986 ps=7.38 pd=7.38
.ends idac_freq
