* saccade-ring clock bench: supply ramp, then F = 64, 0 and 127, each read against its operating point
.include ../spice/saccade_ring.spice
.include fixture.spice

* Each read starts 0.3 us after the ramp or 0.1 us after a code step and takes 10 periods.
* ramp=0 with code=N runs the same circuit from its operating point at F = N.
* Every reference runs 130 ns, because a ring started from its operating point near 126 MHz
* still reads 0.6% fast over its last 10 periods of a 90 ns run.
.param t_ramp=200n t_low=570n t_high=780n t_stop=935n
.param ramp=1 code=64

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 {(1-ramp)*vdd} {t_ramp} {vdd})
xref iref 0 reference

* CODES
xcode f6 f5 f4 f3 f2 f1 f0 0 code_steps first={ramp ? 64 : code} second={ramp ? 0 : code}
+ third={ramp ? 127 : code} t_ramp={t_ramp} t1={t_low} t2={t_high} ramp={ramp}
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
ikick 0 xdut.xcore.a1 pulse(0 2u {ramp ? 150n : 1n} 100p 100p 1n 1)

.save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(f6) v(f0) i(vdd)
* BIAS HINTS
* for the references' operating points
.include operating_point.spice
.options method=gear klu
.control
* uic: the ramp starts unpowered. The operating point at VDD = 0 can land on a false
* root of res_xhigh_po, with R1's top at kilovolts, which no powered-down part holds.
tran 10p 935n 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata clock.data v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(f6) v(f0) i(vdd)
destroy all

* REFERENCES FROM THE OPERATING POINT
alterparam ramp=0
alterparam code=64
reset
tran 10p 130n 0 50p
wrdata clock_ref64.data v(p0)
destroy all
alterparam code=0
reset
tran 10p 130n 0 50p
wrdata clock_ref0.data v(p0)
destroy all
alterparam code=127
reset
tran 10p 80n 0 50p
wrdata clock_ref127.data v(p0)
.endc
.end
