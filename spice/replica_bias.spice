* replica_bias: ictl diode -> vbn; replica half-cell + OTA -> vctl (saccade-ring ring core)
* vctl is set so that the replica's output (full quarter-scale current through one load pair)
* equals vctl: the symmetric-load point. The OTA's - input is vctl itself.
.subckt replica_bias vdd vss ictl vbn vctl
* ictl diode: drain at ictl, gate at vbn; ictl and vbn are one net, joined by a short of met1 (kit metal resistor, ~1 Ohm)
XMD ictl vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
RSH ictl vbn sky130_fd_pr__res_generic_m1 w=0.14 l=1
* half-cell replica at a quarter of the tail current: tail 3/4 unit W, pair and loads W/4
XMRT rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMRP vrep vdd rtail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMRLD vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.925 l=1.5 as=0.2682 ad=0.2682 ps=2.43 pd=2.43
XMRLC vrep vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.925 l=1.5 as=0.2682 ad=0.2682 ps=2.43 pd=2.43
* OTA bias: NMOS from vbn (unit W/L / 10, same L) sinks ~2 uA through a PMOS diode (vbp)
XMOBN vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 as=0.232 ad=0.232 ps=2.18 pd=2.18
XMOBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 5-transistor OTA, pfet_01v8_lvt pair: + input vrep, - input vctl, output vctl
* tail = 2 instances of the vbp diode device (~4 uA)
XMOT1 otail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOT2 otail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMO1 omir vrep otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMO2 vctl vctl otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOM1 omir omir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOM2 vctl omir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* decoupling: vctl to vdd (PMOS in inversion), vbn to vss (NMOS in inversion)
XMDC vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDB vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends replica_bias
