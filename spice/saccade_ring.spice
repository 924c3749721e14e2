.subckt saccade_ring vdd vss iref f6 f5 f4 f3 f2 f1 f0 tn4 tn3 tn2 tn1 tn0
+ tp4 tp3 tp2 tp1 tp0 p0 p1 p2 p3 p4 p5 p6 p7

* BIAS
xptat vdd vss vbp vbe ptat_core
xctat vdd vss vbp vbe vbc ctat_gen

* CURRENT DACS
xdacn vdd vss vbp tn4 tn3 tn2 tn1 tn0 ictl idac_ptat
xdacp vdd vss vbc tp4 tp3 tp2 tp1 tp0 ictl idac_ctat
xdacf vdd vss iref f6 f5 f4 f3 f2 f1 f0 ictl idac_freq

* RING
xcore vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 ring_core

* WIRE LOADS
* Estimates, not extracted: about 0.1 fF/um of met1/met2 over the routes
* between the bias corner and the DACs (50 um) and from the DACs to the core (100 um).
cw_vbp vbp vss 5f
cw_vbe vbe vss 3f
cw_vbc vbc vss 5f
cw_ictl ictl vss 10f
.ends saccade_ring
