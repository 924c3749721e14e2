* cell: one delay_cell transient at the ring's own swing and edge (design review DR1)
* An ideal differential trapezoid (VDD to VDD-0.87 V, the ring's swing at tt) drives a first
* delay_cell, whose outputs give the device under test the ring's own edge. The DUT is loaded
* as a ring node is: the next cell, two converter inputs and the estimated wire load.
* Bias from replica_bias at I_CTL = 20 uA. delay_cell is not a listed leaf: include it here.
.include ../spice/delay_cell.spice
.include ../spice/replica_bias.spice
.include ../spice/diff2cmos.spice
.param sw = 0.87
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ictl 20u
xb vdd vss ictl vbn vctl replica_bias
vip ip 0 pulse({vdd} {vdd-sw} 1n 400p 400p 2.2n 5.2n)
vin in 0 pulse({vdd-sw} {vdd} 1n 400p 400p 2.2n 5.2n)
xdrv vdd vss ip in ap an vbn vctl delay_cell
xdut vdd vss ap an bp bn vbn vctl delay_cell
xnext vdd vss bp bn cp cn vbn vctl delay_cell
xnext2 vdd vss cp cn dp dn vbn vctl delay_cell
xc1 vdd vss bp bn o1 diff2cmos
xc2 vdd vss bn bp o2 diff2cmos
* estimated wire load per ring node, as in ring_core
cwp bp vss 3f
cwn bn vss 3f
cwap ap vss 3f
cwan an vss 3f
.control
set num_threads=1
save ap an bp bn
tran 5p 22n 0 5p
meas tran ta1 when v(ap)=v(an) rise=2
meas tran tb1 when v(bp)=v(bn) rise=1 td=$&ta1
meas tran ta2 when v(ap)=v(an) fall=2
meas tran tb2 when v(bp)=v(bn) fall=1 td=$&ta2
meas tran bmax max v(bp) from=10n to=20n
meas tran bmin min v(bp) from=10n to=20n
let delay_ps = 0.5*((tb1-ta1)+(tb2-ta2))*1e12
let delay_rise_ps = (tb1-ta1)*1e12
let delay_fall_ps = (tb2-ta2)*1e12
let swing_v = bmax-bmin
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "swing_v = $&swing_v"
.endc
.end
