* latch: ring_core alone from its operating point at the lowest and the highest code current
.include fixture.spice

* CODE CURRENTS
* F = 0 with TN = TP = 0, and F = 127 with TN = TP = 31, at each corner's supply and
* temperature. Whole-circuit operating point of the bias and the three DACs summed into the
* extracted core (the model bench's DAC deck) with the released PMOS-array frequency DAC: 10.08
* and 42.44 uA at tt, 10.07 and 40.55 uA at slow, 10.09 and 45.37 uA at fast. The ladder DAC
* gives 39.4 uA at slow (0 C), still above the 30 uA at which the core was seen latched there.
* The corners differ in supply, which picks them.
.param ictl_low = 10.1u
.param ictl_high = {vdd < 1.7 ? 40.6u : (vdd > 1.9 ? 45.4u : 42.4u)}
.param high = 0

vdd vdd 0 {vdd}
vss vss 0 0

* BENCH REFERENCE
iref vdd ictl {high ? ictl_high : ictl_low}
rref ictl vss 10meg
cref ictl vss 1p

xring vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 ring_core
xload0 p0 vdd vss output_load
xload1 p1 vdd vss output_load
xload2 p2 vdd vss output_load
xload3 p3 vdd vss output_load
xload4 p4 vdd vss output_load
xload5 p5 vdd vss output_load
xload6 p6 vdd vss output_load
xload7 p7 vdd vss output_load

* RING START
* The ring bench's asymmetry and nothing else: a latch that this start falls into is the
* circuit's own state, so no kick is given.
.ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xring.a1) v(xring.a2) v(xring.a3) v(xring.a4) v(xring.b1) v(xring.b2) v(xring.b3) v(xring.b4)
save v(xring.vctl) v(xring.vbn)

* LOWEST CODE CURRENT
tran 20p 50n 0 40p
wrdata latch_low.data v(xring.a1) v(xring.a2) v(xring.a3) v(xring.a4) v(xring.b1) v(xring.b2) v(xring.b3) v(xring.b4)
let op_vctl_low_v = v(xring.vctl)[0]
echo "op_vctl_low_v = $&op_vctl_low_v"
destroy all

* HIGHEST CODE CURRENT
alterparam high=1
reset
tran 20p 50n 0 40p
wrdata latch_high.data v(xring.a1) v(xring.a2) v(xring.a3) v(xring.a4) v(xring.b1) v(xring.b2) v(xring.b3) v(xring.b4)
let op_vctl_high_v = v(xring.vctl)[0]
let op_vbn_high_v = v(xring.vbn)[0]
echo "op_vctl_high_v = $&op_vctl_high_v"
echo "op_vbn_high_v = $&op_vbn_high_v"
.endc
.end
