.subckt diff2cmos vdd vss vbn inp inn out

* PAIR
* 2 um2 a device for about 2.8 mV of threshold sigma; W/L = 8 keeps it near weak
* inversion at 10 uA, for the most gm from the tail
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM1 d inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 w inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* MIRROR
* Short devices, because the diode's charge sets the delay of the rising output. The
* bleeds keep the diode on while M1 is off, and the copy's share is taken off w again.
XPD d d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPC w d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBD d vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBW w vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TRANSIMPEDANCE STAGE
* w sits at the inverter's own trip point, so its threshold mismatch only shifts w, and
* f swings about 0.35 V each side of that point. The footer limits the crowbar current
* at the fast corner, where it reached 120 uA, and raises the trip point there.
XFN f w fs vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
XFT fs vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XFP f w vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
XRN f vdd w vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRP f vss w vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DRIVER
* Trip point above the stage's own, which takes back the mirror's slower turn-on: rise
* and fall then agree within 25 ps at the three corners.
XDN out f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XDP out f vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78
.ends diff2cmos
