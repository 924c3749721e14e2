.subckt saccade_ring vdd vss iref p0 p1
xcore vdd vss ictl p0 p1 ring_core
cw_ictl ictl vss 10f
cwa1 xcore.a1 vss 3f
cwb1 xcore.b1 vss 2.5f
.ends saccade_ring
