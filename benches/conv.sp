* conv: one diff2cmos on a delay cell's outputs, loaded as in ring_core
.include ../spice/delay_cell.spice
.include ../spice/replica_bias.spice
.include ../spice/diff2cmos.spice
.include fixture.spice

* The drive's swing is the ring's own at each corner (1.17, 1.09 and 0.96 V at slow, tt
* and fast), so the first cell switches as a ring stage does.
.param sw = {vdd < 1.7 ? 1.17 : (vdd > 1.9 ? 0.96 : 1.09)}

vdd vdd 0 {vdd}
vss vss 0 0
vconv vconv 0 {vdd}
iref vdd ictl 20u
xb vdd vss ictl vbn vctl replica_bias

* RING STAGES
* xdrv gives the cell under test the ring's own edge; xnext loads it as the next stage does
* The drive starts balanced, as the ring's nodes do in its operating point, and opens
* to the full swing over 1 ns, so the converter's self-bias begins where the ring's does.
vsq sq 0 pulse(1 -1 1n 400p 400p 2.2n 5.2n)
vopen open 0 pwl(0 0 1n 1)
bip ip 0 v = {vdd-sw/2} + {sw/2}*v(sq)*v(open)
bin in 0 v = {vdd-sw/2} - {sw/2}*v(sq)*v(open)
xdrv vdd vss ip in ap an vbn vctl delay_cell
xcell vdd vss ap an bp bn vbn vctl delay_cell
xnext vdd vss bp bn cp cn vbn vctl delay_cell

* CONVERTERS
* xconv has its own supply so its current can be read; xswap hangs on the same nodes swapped
xconv vconv vss bp bn out diff2cmos
xswap vdd vss bn bp outs diff2cmos
xload out vdd vss output_load
xloads outs vdd vss output_load

* WIRING
* 32 fF a node, the drawn core's links and converter taps
cwp bp vss 32f
cwn bn vss 32f
cwap ap vss 32f
cwan an vss 32f

.options method=gear
.control
set num_threads=1
save vdd bp bn out i(vconv)
tran 5p 68n 0 10p

* DELAY
* from the ring nodes' crossing to the output at half the supply, two edges of each
* kind after 55 ns, once the self-bias has settled (it takes longest at the slow corner)
let vh = 0.5*v(vdd)[0]
meas tran tr1 when v(bp)=v(bn) rise=11
meas tran to1 when v(out)=$&vh rise=1 td=$&tr1
meas tran tr2 when v(bp)=v(bn) rise=12
meas tran to2 when v(out)=$&vh rise=1 td=$&tr2
meas tran tf1 when v(bp)=v(bn) fall=11
meas tran tq1 when v(out)=$&vh fall=1 td=$&tf1
meas tran tf2 when v(bp)=v(bn) fall=12
meas tran tq2 when v(out)=$&vh fall=1 td=$&tf2
let delay_rise_ps = 0.5e12*((to1-tr1)+(to2-tr2))
let delay_fall_ps = 0.5e12*((tq1-tf1)+(tq2-tf2))
let delay_ps = 0.5*(delay_rise_ps+delay_fall_ps)
let skew_ps = abs(delay_rise_ps-delay_fall_ps)

* CURRENT
* over one period of the ring nodes, load charging included
meas tran iavg avg i(vconv) from=$&tr1 to=$&tr2
let current_ua = -1e6*iavg

echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "skew_ps = $&skew_ps"
echo "current_ua = $&current_ua"
.endc
.end
