.subckt delay_cell vdd vss inp inn outp outn vbn vctl

* PAIR
* inp high pulls outn low, so inp to outp is non-inverting. The ring's common mode sits
* about 0.6 V below VDD, so at ss, 1.62 V a regular pair's VGS left the tail node near
* 0.1 V at each crossing and the ring moved 60%/V at fixed current. lvt gains about 0.2 V.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3 as=1.305 ad=1.305 ps=9.58 pd=9.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.3 as=1.305 ad=1.305 ps=9.58 pd=9.58

* TAIL
* Five copies of the ictl diode unit, 100 uA at 20 uA of I_CTL. The drawn links and
* converter taps put about 32 fF of wire on each ring node, and this current carries it
* at 192 MHz. The 8/1 unit keeps the tail's saturation voltage near 0.15 V, because the
* node falls to about 0.4 V at ss, 1.62 V.
XMT1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* SYMMETRIC LOADS
* L = 1.5 gives the loads an overdrive near half the 1.1 V swing. Its rise with
* temperature offsets the fall of |Vt|, which would make the coefficient at fixed
* current positive with the drawn wiring.
XMLDP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5 as=1.073 ad=1.073 ps=7.98 pd=7.98
XMLCP outp vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5 as=1.073 ad=1.073 ps=7.98 pd=7.98
XMLDN outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5 as=1.073 ad=1.073 ps=7.98 pd=7.98
XMLCN outn vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1.5 as=1.073 ad=1.073 ps=7.98 pd=7.98

* NODE CAPACITORS
* lvt PMOS to VDD; W trims the period to 192 MHz with the drawn wiring
XMCP vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
XMCN vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends delay_cell
