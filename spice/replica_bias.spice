.subckt replica_bias vdd vss ictl vbn vctl

* ICTL DIODE
* The unit of every tail. ictl and vbn are one net, joined by a 1 um short of the kit's met1
* resistor so that each keeps its own name in the layout.
XMD ictl vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
RSH ictl vbn sky130_fd_pr__res_generic_m1 w=0.14 l=1

* HALF-CELL REPLICA
* A quarter of the cell at a quarter of its tail current (5/4 of the unit, 25 uA), so vrep
* sits where a ring node sits with the whole tail current in one side
XMRT rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMRP vrep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=1.125 l=0.3 as=0.3263 ad=0.3263 ps=2.83 pd=2.83
XMRLD vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.925 l=1.5 as=0.2683 ad=0.2683 ps=2.43 pd=2.43
XMRLC vrep vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.925 l=1.5 as=0.2683 ad=0.2683 ps=2.43 pd=2.43

* OTA BIAS
* 3/10 of the unit, about 6 uA, so the OTA slews vctl through the 1.3 V that it must fall
* after a ramp at ss within the settling budget
XMOBN vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 as=0.696 ad=0.696 ps=5.38 pd=5.38
XMOBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OTA
* lvt pair in weak inversion for headroom at ss (+ input vrep, - input vctl); tail of two
* copies of the bias diode
XMOT1 otail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOT2 otail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMO1 omir vrep otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMO2 vctl vctl otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOM1 omir omir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOM2 vctl omir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DECOUPLING
* MOS capacitors in inversion, vctl to VDD and vbn to VSS
XMDC vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDB vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends replica_bias
