* diff2cmos: differential ring phase to CMOS clock (saccade-ring ring core)
* out high when inp > inn
.subckt diff2cmos vdd vss inp inn out

* COUPLING CAPACITORS
* Bottom plate (met3, c1) on the ring node and top plate on the inverter input, so the
* bottom plate's substrate capacitance loads the driven side. 28 fF against about 4 fF
* at the inverter input passes 0.88 of the ring's swing.
XCA ga inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCB gb inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* SELF-BIASED INVERTERS
* 290 kOhm from each output to its input holds the input at the trip point. With the
* coupling capacitor that is about 9 ns, long against the 5.2 ns period, and the bias
* settles within about 55 ns of the ring starting at the slow corner.
XRA xa ga vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRB xb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=50
* equal L on both devices keeps the trip point near half the supply at every corner
XMAN xa ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAP xa ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBN xb gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMBP xb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND INVERTERS
XMCN ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMCP ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMDN yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMDP yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* CROSS-COUPLED PAIR
* Each half's trip point sits off its input's midpoint by a few tens of mV, which moves
* its rising and falling edges in opposite directions. The pair makes ya and yb switch
* together, so the two halves' errors cancel in the output's edges.
XMEN ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMEP ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMFN yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMFP yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* OUTPUT INVERTER AND ITS TWIN
* the twin on ya gives both halves the same load
XMON out yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMOP out yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMTN tw ya vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMTP tw ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends diff2cmos
