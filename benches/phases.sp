* saccade-ring phases bench: spacing and duty of the eight outputs near 192 MHz
.include ../spice/saccade_ring.spice
.include fixture.spice

* F for about 192 MHz at each corner, from the clock bench's f(F) there;
* the corners differ in supply, which picks the code.
.param fcode={vdd < 1.7 ? 100 : (vdd > 1.9 ? 40 : 64)}

vdd vdd 0 dc {vdd}
xref iref 0 reference
xfreq f6 f5 f4 f3 f2 f1 f0 0 frequency_code code={fcode}
xtemp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 0 temperature_code tn=0 tp=0

xdut vdd 0 iref f6 f5 f4 f3 f2 f1 f0 tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0
+ p0 p1 p2 p3 p4 p5 p6 p7 saccade_ring
xload0 p0 vdd 0 output_load
xload1 p1 vdd 0 output_load
xload2 p2 vdd 0 output_load
xload3 p3 vdd 0 output_load
xload4 p4 vdd 0 output_load
xload5 p5 vdd 0 output_load
xload6 p6 vdd 0 output_load
xload7 p7 vdd 0 output_load

* RING START
* The operating point holds one ring node apart; the ring starts when it is released.
.ic v(xdut.xcore.a1)={vdd} v(xdut.xcore.b1)={vdd-0.6}

* res_xhigh_po has false operating points at kilovolts; start the bias near its true one
.nodeset v(xdut.xptat.e2)=0.7 v(xdut.xptat.q2e)=0.65 v(xdut.vbe)=0.7 v(xdut.xctat.r)=0.7
.options rshunt=1e12

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.options method=gear klu
.control
tran 10p 100n 0 25p
set wr_singlescale
set wr_vecnames
wrdata phases.data v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.endc
.end
