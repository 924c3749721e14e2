* saccade-ring bracket bench: F = 0 read after a supply ramp against its operating point, F = 127 from its operating point
.include ../spice/saccade_ring.spice
.include fixture.spice

* The F = 0 read starts 0.3 us after the ramp and takes 5 periods. ramp=0 with code=N runs
* the same sample from its operating point at F = N. F = 127 is read from its operating point
* alone: it only has to lie above the target, and a run that does not oscillate there is a latch.
.param t_ramp=200n t_stop=560n
.param ramp=1 code=0

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 {(1-ramp)*vdd} {t_ramp} {vdd})
xref iref 0 reference

* CODES
xcode f6 f5 f4 f3 f2 f1 f0 0 code_steps first={ramp ? 0 : code} second={ramp ? 0 : code}
+ third={ramp ? 0 : code} t_ramp={t_ramp} t1={t_stop} t2={t_stop} ramp={ramp}
xtemp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 0 temperature_code tn=0 tp=0

* DEVICE UNDER TEST AND LOADS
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
* ngspice's devices make no noise, so a balanced ring could stay at rest:
* a 1 ns pulse of 2 uA into one ring node stands in for noise.
* It is far too small to start a ring whose bias is off.
ikick 0 xdut.xcore.a1 pulse(0 2u {ramp ? 150n : 1n} 100p 100p 1n 1)

.save v(vdd) v(p0) v(f6) v(f0)
* BIAS HINTS
* For the references' operating points. Gmin stepping, and source stepping from the bias
* hints alone, passed through false roots of res_xhigh_po (ngspice errors in ctat_gen's R2 at
* fast and at tt), so source stepping starts from hints for the bias and the DAC, with
* 1 TOhm from every node to ground (rshunt, 1.8 pA against microamps).
.nodeset v(xdut.xptat.e2)=0.7 v(xdut.xptat.q2e)=0.65 v(xdut.vbe)=0.7 v(xdut.xctat.r)=0.7
+ v(xdut.xctat.r1)=0.52 v(xdut.xctat.r2)=0.35 v(xdut.xctat.r3)=0.17
+ v(iref)={vdd-1.13} v(xdut.xdacf.xb)={vdd-0.555} v(xdut.xdacf.xf)={vdd-0.543}
+ v(xdut.xdacf.fold)=0.57 v(xdut.xdacf.nfd)=0.1 v(xdut.xdacf.ns)=0.1 v(xdut.xdacf.nnb)=0.1
+ v(xdut.xdacf.n6)={vdd-1.427} v(xdut.xdacf.n5)={vdd-1.22} v(xdut.xdacf.n4)={vdd-1.077}
+ v(xdut.xdacf.n3)={vdd-0.979} v(xdut.xdacf.n2)={vdd-0.909} v(xdut.xdacf.n1)={vdd-0.858}
+ v(xdut.xdacf.n0)={vdd-0.818} v(xdut.xdacf.lo)={vdd-0.61} v(xdut.xdacf.xo)={vdd-0.576}
.options gminsteps=0 rshunt=1e12
.options method=gear klu
.control
* uic: the ramp starts unpowered. The operating point at VDD = 0 can land on a false
* root of res_xhigh_po, with R1's top at kilovolts, which no powered-down part holds.
tran 10p 560n 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata bracket.data v(vdd) v(p0) v(f6) v(f0)
destroy all

* REFERENCES FROM THE OPERATING POINT
alterparam ramp=0
alterparam code=0
reset
tran 10p 100n 0 50p
wrdata bracket_ref0.data v(p0)
destroy all
alterparam code=127
reset
tran 10p 65n 0 50p
wrdata bracket_ref127.data v(p0)
.endc
.end
