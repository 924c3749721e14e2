Delay cell noise at the ring's zero crossing, with the ring core for its waveform

* I_CTL for about 192 MHz, as in the ring bench
.param ictl = {vdd < 1.7 ? 20.8u : (vdd > 1.9 ? 19.6u : 20u)}

vdd vdd 0 {vdd}
vss vss 0 0

* RING CORE
* ring_core as signed off, started from one ring node held apart. Each output carries
* its load as one capacitor: 5.1 fF of met1 and the flip-flop's 1.79 fF clock pin (the
* kit's Liberty at tt). Against the flip-flop load the period moves by 0.02%, and the
* transient costs half as much.
iref vdd ictl {ictl}
rref ictl vss 10meg
cref ictl vss 1p
xring vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 ring_core
cload0 p0 vss 6.9f
cload1 p1 vss 6.9f
cload2 p2 vss 6.9f
cload3 p3 vss 6.9f
cload4 p4 vss 6.9f
cload5 p5 vss 6.9f
cload6 p6 vss 6.9f
cload7 p7 vss 6.9f
.ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}

* Differential current into stage 1's output pair, for the node capacitance
iring xring.b1 xring.a1 dc 0 ac 0

* CELL UNDER TEST
* Its own replica bias at the same I_CTL. The inputs are held at the ring's crossing
* level by the bench, so the pair is balanced. The outputs carry what a ring node carries.
icell vdd cictl dc {ictl} ac 0
rcell cictl vss 10meg
ccell cictl vss 1p
xbias vdd vss cictl cvbn cvctl noise_replica_bias
vinp inp vss dc {vdd-0.4}
vinn inn vss dc {vdd-0.4}
xcell vdd vss inp inn outp outn cvbn cvctl noise_delay_cell
xnext vdd vss outp outn nextp nextn cvbn cvctl noise_delay_cell
xconv0 vdd vss outp outn q0 noise_diff2cmos
xconv4 vdd vss outn outp q4 noise_diff2cmos
cqload0 q0 vss 6.9f
cqload4 q4 vss 6.9f

* Differential current into the cell's output pair, the noise input
iin outn outp dc 0 ac 0

.options method=gear sparse
.save v(xring.a1) v(xring.b1) v(xring.a2) v(xring.b2) v(outp) v(outn) v(cvctl)
.end
