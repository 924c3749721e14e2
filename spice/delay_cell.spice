* delay_cell: symmetric-load differential delay stage (saccade-ring ring core)
.subckt delay_cell vdd vss inp inn outp outn vbn vctl

* PAIR
* inp high gives outp high, so four stages and one crossed return make the loop.
* 2.5 um2 per device holds the pair's share of the ring-node spacing sigma near 0.25 deg
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* TAIL
* three instances of the replica's unit, 3 x I_CTL
XMT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SYMMETRIC LOADS
* The diode's W sets the temperature coefficient with the capacitor below. The device at
* vctl has the same W/L at 6.25 times the area: its gate hangs on vctl, not on the ring node,
* so its matching costs no ring-node capacitance.
XMLDP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLCP outp vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMLDN outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLCN outn vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* NODE CAPACITORS
* lvt PMOS to VDD, partly depleted over the swing: its capacitance rises with temperature,
* which gives the ring its negative coefficient; W sets 651 ps per stage with the
* AC-coupled converters on the node
XMCP vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.15 l=2 as=0.6235 ad=0.6235 ps=4.88 pd=4.88
XMCN vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.15 l=2 as=0.6235 ad=0.6235 ps=4.88 pd=4.88
.ends delay_cell
