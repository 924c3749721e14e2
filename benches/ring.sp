* ring: ring_core alone, I_CTL from a bench source, every output loaded
.include fixture.spice

* I_CTL for about 192 MHz at each corner; the corners differ in supply, which picks it.
* A sweep at fixed current sets ictl with --at.
.param ictl = {vdd < 1.7 ? 19.8u : (vdd > 1.9 ? 18.2u : 19.1u)}

vdd vdd 0 {vdd}
vss vss 0 0

* BENCH REFERENCE
* I_CTL into ictl, with 10 MOhm || 1 pF
iref vdd ictl {ictl}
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
* One ring node held apart in the operating point, without uic, so the bias still solves
.ic v(xring.a1)={vdd} v(xring.b1)={vdd-0.6}

.options method=gear
.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vdd)
save v(xring.vctl) v(xring.vbn) v(xring.a1) v(xring.b1)
tran 10p 120n 0 20p

* The post script takes spacing, duty and frequency over the last 10 periods, from about
* 68 ns on, after the converters' self-bias has settled (about 55 ns at the slow corner)
set wr_singlescale
set wr_vecnames
wrdata phases.data v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)

* POWER AND RING SWING
* over the last 40 ns, about 8 periods
meas tran iavg avg i(vdd) from=80n to=120n
meas tran a1max max v(xring.a1) from=80n to=120n
meas tran a1min min v(xring.a1) from=80n to=120n
let power_mw = -iavg*v(vdd)[0]*1e3
let ring_swing_v = a1max-a1min
echo "power_mw = $&power_mw"
echo "ring_swing_v = $&ring_swing_v"

* BIAS
* t = 0 values: a failed operating point would leave vctl near a rail
let op_vctl_v = v(xring.vctl)[0]
let op_vbn_v = v(xring.vbn)[0]
echo "op_vctl_v = $&op_vctl_v"
echo "op_vbn_v = $&op_vbn_v"
.endc
.end
