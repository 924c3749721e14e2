.subckt idac_ptat vdd vss vbp tn4 tn3 tn2 tn1 tn0 out

* UNITS
* pfet_01v8 w=1 l=8 like the bias branch, whose 2 uA is 10 units (0.2 uA each at tt, 27 C).
* Bit k is one kit device with m = mult = 2^k, which draws the mismatch of 2^k separate units.
* Full scale 31 units = 6.2 uA at tt.

* SWITCHES
* pfet_01v8 l=1, w = 1 um per unit, all at one current density. Each sits in saturation as
* a cascode, so the units' drain voltage is set by the switch's own VSG (1.1 to 1.2 V),
* not by out or dump, and is the same whatever the code. The pin drives the dump switch,
* and an inverter in the block drives the out switch. dump is an NMOS diode to vss near
* ictl's voltage (0.7 to 0.86 V for 3 to 6 uA), so a dumped bit's switch stays in
* saturation like one steered to out.
* bit 0: 1 unit device into node s0; steered to out when tn0 is high
xmu0_0 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmso0 out tn0_b s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsd0 dump tn0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmip0 tn0_b tn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin0 tn0_b tn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1: 2 unit devices into node s1; steered to out when tn1 is high
xmu1_0 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xmso1 out tn1_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsd1 dump tn1 s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmip1 tn1_b tn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin1 tn1_b tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2: 4 unit devices into node s2; steered to out when tn2 is high
xmu2_0 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xmso2 out tn2_b s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd2 dump tn2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmip2 tn2_b tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin2 tn2_b tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3: 8 unit devices into node s3; steered to out when tn3 is high
xmu3_0 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xmso3 out tn3_b s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsd3 dump tn3 s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmip3 tn3_b tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin3 tn3_b tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4: 16 unit devices into node s4; steered to out when tn4 is high
xmu4_0 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
xmso4 out tn4_b s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmsd4 dump tn4 s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmip4 tn4_b tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin4 tn4_b tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* dump: NMOS diode to vss
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends idac_ptat
