* Shared bench fixture: output loads, the reference and the code drivers

* OUTPUT LOAD
* 50 um of met1 at 0.14 um (0.125 Ohm/sq, about 0.1 fF/um with fringe) as
* three RC sections, then the clock pin of the kit's flip-flop.
.subckt output_load in vdd vss
r1 in w1 15
c1 w1 vss 1.7f
r2 w1 w2 15
c2 w2 vss 1.7f
r3 w2 w3 15
c3 w3 vss 1.7f
xff w3 vss vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends output_load

* BENCH REFERENCE
* 10 uA sunk out of the IREF pin, with 10 MOhm and 1 pF of source impedance.
* A real sink runs out of compliance near ground, so the current falls away below
* about 0.1 V. An ideal source would drag the pin tens of volts below ground while
* the supply ramps.
.subckt reference iref vss
bref iref vss i=10u*tanh(max(v(iref, vss), 0)/50m)
rref iref vss 10meg
cref iref vss 1p
.ends reference

* CODE PINS
* Static codes at the supply's levels, each through 1 kOhm
.subckt frequency_code f6 f5 f4 f3 f2 f1 f0 vss code=64
vf6 df6 vss dc {vdd*(floor(code/64)-2*floor(code/128))}
rf6 df6 f6 1k
vf5 df5 vss dc {vdd*(floor(code/32)-2*floor(code/64))}
rf5 df5 f5 1k
vf4 df4 vss dc {vdd*(floor(code/16)-2*floor(code/32))}
rf4 df4 f4 1k
vf3 df3 vss dc {vdd*(floor(code/8)-2*floor(code/16))}
rf3 df3 f3 1k
vf2 df2 vss dc {vdd*(floor(code/4)-2*floor(code/8))}
rf2 df2 f2 1k
vf1 df1 vss dc {vdd*(floor(code/2)-2*floor(code/4))}
rf1 df1 f1 1k
vf0 df0 vss dc {vdd*(floor(code/1)-2*floor(code/2))}
rf0 df0 f0 1k
.ends frequency_code

.subckt temperature_code tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vss tn=0 tp=0
vtn4 dtn4 vss dc {vdd*(floor(tn/16)-2*floor(tn/32))}
rtn4 dtn4 tn4 1k
vtn3 dtn3 vss dc {vdd*(floor(tn/8)-2*floor(tn/16))}
rtn3 dtn3 tn3 1k
vtn2 dtn2 vss dc {vdd*(floor(tn/4)-2*floor(tn/8))}
rtn2 dtn2 tn2 1k
vtn1 dtn1 vss dc {vdd*(floor(tn/2)-2*floor(tn/4))}
rtn1 dtn1 tn1 1k
vtn0 dtn0 vss dc {vdd*(floor(tn/1)-2*floor(tn/2))}
rtn0 dtn0 tn0 1k
vtp4 dtp4 vss dc {vdd*(floor(tp/16)-2*floor(tp/32))}
rtp4 dtp4 tp4 1k
vtp3 dtp3 vss dc {vdd*(floor(tp/8)-2*floor(tp/16))}
rtp3 dtp3 tp3 1k
vtp2 dtp2 vss dc {vdd*(floor(tp/4)-2*floor(tp/8))}
rtp2 dtp2 tp2 1k
vtp1 dtp1 vss dc {vdd*(floor(tp/2)-2*floor(tp/4))}
rtp1 dtp1 tp1 1k
vtp0 dtp0 vss dc {vdd*(floor(tp/1)-2*floor(tp/2))}
rtp0 dtp0 tp0 1k
.ends temperature_code

* CODE STEPS
* F holds first through the supply ramp, then steps to second at t1 and to third at t2,
* each bit through 1 kOhm with a 100 ps edge. ramp=0 starts the pins at their levels,
* for a run from the operating point.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.subckt code_steps f6 f5 f4 f3 f2 f1 f0 vss first=64 second=0 third=127 t_ramp=200n t1=1 t2=1 ramp=1
vf6 df6 vss pwl(0 {(1-ramp)*vdd*bit(first,6)} {t_ramp} {vdd*bit(first,6)} {t1} {vdd*bit(first,6)} {t1+100p} {vdd*bit(second,6)} {t2} {vdd*bit(second,6)} {t2+100p} {vdd*bit(third,6)})
vf5 df5 vss pwl(0 {(1-ramp)*vdd*bit(first,5)} {t_ramp} {vdd*bit(first,5)} {t1} {vdd*bit(first,5)} {t1+100p} {vdd*bit(second,5)} {t2} {vdd*bit(second,5)} {t2+100p} {vdd*bit(third,5)})
vf4 df4 vss pwl(0 {(1-ramp)*vdd*bit(first,4)} {t_ramp} {vdd*bit(first,4)} {t1} {vdd*bit(first,4)} {t1+100p} {vdd*bit(second,4)} {t2} {vdd*bit(second,4)} {t2+100p} {vdd*bit(third,4)})
vf3 df3 vss pwl(0 {(1-ramp)*vdd*bit(first,3)} {t_ramp} {vdd*bit(first,3)} {t1} {vdd*bit(first,3)} {t1+100p} {vdd*bit(second,3)} {t2} {vdd*bit(second,3)} {t2+100p} {vdd*bit(third,3)})
vf2 df2 vss pwl(0 {(1-ramp)*vdd*bit(first,2)} {t_ramp} {vdd*bit(first,2)} {t1} {vdd*bit(first,2)} {t1+100p} {vdd*bit(second,2)} {t2} {vdd*bit(second,2)} {t2+100p} {vdd*bit(third,2)})
vf1 df1 vss pwl(0 {(1-ramp)*vdd*bit(first,1)} {t_ramp} {vdd*bit(first,1)} {t1} {vdd*bit(first,1)} {t1+100p} {vdd*bit(second,1)} {t2} {vdd*bit(second,1)} {t2+100p} {vdd*bit(third,1)})
vf0 df0 vss pwl(0 {(1-ramp)*vdd*bit(first,0)} {t_ramp} {vdd*bit(first,0)} {t1} {vdd*bit(first,0)} {t1+100p} {vdd*bit(second,0)} {t2} {vdd*bit(second,0)} {t2+100p} {vdd*bit(third,0)})
rf6 df6 f6 1k
rf5 df5 f5 1k
rf4 df4 f4 1k
rf3 df3 f3 1k
rf2 df2 f2 1k
rf1 df1 f1 1k
rf0 df0 f0 1k
.ends code_steps
