.subckt ptat_core vdd vss vbp vbe

* BRANCH SOURCES
xma1 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma2 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma3 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma4 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma5 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma6 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma7 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma8 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma9 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xma10 vbe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb1 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb2 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb3 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb4 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb5 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb6 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb7 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb8 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb9 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb10 e2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIPOLAR ARRAY
* Q1 sits at the centre of a 3 x 3 array, ringed by the eight units of Q2.
xq1 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40

* DELTA VBE RESISTOR
xr1 e2 q2e vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.6

* OTA
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpa nm e2 tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 as=13.92 ad=13.92 ps=96.58 pd=96.58
xpb vbp vbe tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 as=13.92 ad=13.92 ps=96.58 pd=96.58
xna nm nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb vbp nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* START-UP
* A copy of the branch current on vbp against a pull-down whose gates sit at VDD. With the
* core off the pull-down holds sg low, y goes high and xst pulls vbp towards vss. Once the
* core runs the copy overpowers the pull-down and sg sits near VDD. Every node here is driven
* from the supply, so the start-up does not depend on charge left by a supply interruption.
xsc sg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xd1 sg vdd d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2 d1 vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3 d2 vdd d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd4 d3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xip y sg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xin y sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xst vbp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends ptat_core
