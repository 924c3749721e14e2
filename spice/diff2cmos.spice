.subckt diff2cmos vdd vss inp inn out

* INPUT STAGE
* The ring swings down from VDD by the replica's swing, so lvt PMOS with their
* sources at VDD switch on that swing with no tail and no bias. Their on-current
* follows the ring's own load devices from corner to corner. Vt mismatch of this pair sets
* most of the timing spread, so W is 1.2 rather than 0.84. The extra gate on each
* ring node is given back by the delay cell's capacitor.
XMPA ca inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98
XMPB cm inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 as=0.348 ad=0.348 ps=2.98 pd=2.98

* MIRROR
* 1:1 at L = 0.5 um keeps the two edges of ca in step over the corners
XMNB cm cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNA ca cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT INVERTERS
XMI1N cb ca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI1P cb ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* weak pull-up trims the duty cycle by about 0.4%
XMI2N out cb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
XMI2P out cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends diff2cmos
