* delay_cell: symmetric-load differential delay stage (saccade-ring ring core)
* inp high -> outn low, outp high (non-inverting from inp to outp)
* tail = 3 instances of the replica's unit NMOS (3 x I_CTL)
.subckt delay_cell vdd vss inp inn outp outn vbn vctl
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMT3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLDP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMLCP outp vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMLDN outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMLCN outn vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 as=1.305 ad=1.305 ps=9.58 pd=9.58
XMCP vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=2 as=0.986 ad=0.986 ps=7.38 pd=7.38
XMCN vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=2 as=0.986 ad=0.986 ps=7.38 pd=7.38
.ends delay_cell
