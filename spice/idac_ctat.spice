.subckt idac_ctat vdd vss vbc tp4 tp3 tp2 tp1 tp0 out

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
* bit 0: 1 unit device into node s0; steered to out when tp0 is high
xmu0_0 s0 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmso0 out tp0_b s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsd0 dump tp0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmip0 tp0_b tp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin0 tp0_b tp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1: 2 unit devices into node s1; steered to out when tp1 is high
xmu1_0 s1 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
xmso1 out tp1_b s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmsd1 dump tp1 s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmip1 tp1_b tp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin1 tp1_b tp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2: 4 unit devices into node s2; steered to out when tp2 is high
xmu2_0 s2 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
xmso2 out tp2_b s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsd2 dump tp2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmip2 tp2_b tp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin2 tp2_b tp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3: 8 unit devices into node s3; steered to out when tp3 is high
xmu3_0 s3 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
xmso3 out tp3_b s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmsd3 dump tp3 s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmip3 tp3_b tp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin3 tp3_b tp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4: 16 unit devices into node s4; steered to out when tp4 is high
xmu4_0 s4 vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
xmso4 out tp4_b s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmsd4 dump tp4 s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmip4 tp4_b tp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin4 tp4_b tp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* dump: NMOS diode to vss
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends idac_ctat
