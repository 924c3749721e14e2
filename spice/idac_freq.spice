.subckt idac_freq vdd vss iref f6 f5 f4 f3 f2 f1 f0 out

* REFERENCE
* lvt, so that the pin stays near 0.7 V at slow. xmbase gives the base current, IREF at every
* code, and xmfold twice IREF into the ladder.
xmpin iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmbase out iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmfold fold iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmfd fold fold vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
* Wide, because n6 sits near 0.2 V at slow and the sink must stay saturated there
xmsink n6 fold vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58

* TERMINALS
* Both terminals sit one lvt VSG below VDD, above the ladder's pinch-off at every corner.
* Every switch is then saturated, so the offset between lo and ld, which changes with the
* code, moves almost no current.
xmlo lo lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 as=13.05 ad=13.05 ps=90.58 pd=90.58
xmld ld ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 as=13.05 ad=13.05 ps=90.58 pd=90.58
xmout out lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 as=13.05 ad=13.05 ps=90.58 pd=90.58

* LADDER
* Units of nfet_01v8 w=1.7 l=5.8 with their gates at VDD, 20 uA in at n6. The channel charge
* left after a supply ramp drains through the sink, so the units are as small as the DNL allows
* and the ladder runs at twice IREF.
* With saturated switches the kit's model does not split exactly: each leg takes 1% (0 C)
* to 2% (100 C) more than the rest of the ladder. The series units are widened to cancel
* it midway between the slow and fast corners.

* bit 6
xmu6 m6 vdd n6 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo6 lo f6 m6 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd6 ld f6_b m6 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms6 n5 vdd n6 vss sky130_fd_pr__nfet_01v8 w=1.72 l=5.8 as=0.4988 ad=0.4988 ps=4.02 pd=4.02
xmip6 f6_b f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin6 f6_b f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 5
xmu5 m5 vdd n5 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo5 lo f5 m5 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd5 ld f5_b m5 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms5 n4 vdd n5 vss sky130_fd_pr__nfet_01v8 w=1.75 l=5.8 as=0.5075 ad=0.5075 ps=4.08 pd=4.08
xmip5 f5_b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin5 f5_b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 4
xmu4 m4 vdd n4 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo4 lo f4 m4 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd4 ld f4_b m4 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms4 n3 vdd n4 vss sky130_fd_pr__nfet_01v8 w=1.79 l=5.8 as=0.5191 ad=0.5191 ps=4.16 pd=4.16
xmip4 f4_b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin4 f4_b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3
xmu3 m3 vdd n3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo3 lo f3 m3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd3 ld f3_b m3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms3 n2 vdd n3 vss sky130_fd_pr__nfet_01v8 w=1.81 l=5.8 as=0.5249 ad=0.5249 ps=4.2 pd=4.2
xmip3 f3_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin3 f3_b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2
xmu2 m2 vdd n2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo2 lo f2 m2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd2 ld f2_b m2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=1.81 l=5.8 as=0.5249 ad=0.5249 ps=4.2 pd=4.2
xmip2 f2_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin2 f2_b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1
xmu1 m1 vdd n1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo1 lo f1 m1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd1 ld f1_b m1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xms1 n0 vdd n1 vss sky130_fd_pr__nfet_01v8 w=2.07 l=5.8 as=0.6003 ad=0.6003 ps=4.72 pd=4.72
xmip1 f1_b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin1 f1_b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 0
xmu0 m0 vdd n0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmo0 lo f0 m0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmd0 ld f0_b m0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmip0 f0_b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmin0 f0_b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* termination, always to the dump
xmt0 mt vdd n0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
xmt1 ld vdd mt vss sky130_fd_pr__nfet_01v8 w=1.7 l=5.8 as=0.493 ad=0.493 ps=3.98 pd=3.98
.ends idac_freq
