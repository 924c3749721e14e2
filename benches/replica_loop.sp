Replica-bias OTA loop, phase margin at the OTA output

vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL CURRENT
* 20 uA into ictl with 10 MOhm || 1 pF, as in the ring bench. The highest code current of
* each corner is set with --at ictl.
.param ictl = 20u
ictl vdd ictl {ictl}
rctl ictl vss 10meg
cctl ictl vss 1p

* RING CORE
* The whole core is placed, so vctl and vbn carry the four cells and the replica's own
* decoupling. The ring sits at its balanced operating point, the only DC state a ring has.
* P[7:0] are left open because the converters hang on the ring nodes, not on vctl or vbn.
xring vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7 vctl ota ring_core

* LOOP INJECTION
* The loop bench moves the OTA output devices of replica_bias off vctl onto the extra port
* ota, and brings vctl and ota out of ring_core. vloop joins them again, and voltage and then
* current injection there give the loop gain with every load in place (Tian's method).
vloop vctl ota 0
iinj vss vctl dc 0 ac 0

.control
set num_threads=1
op

* OPERATING POINT
let vctl_v = v(vctl)
let vrep_v = v(xring.xbias.vrep)
let vbn_v = v(xring.vbn)
let ota_tail_vsd_v = v(vdd)-v(xring.xbias.otail)
let ota_pair_vsg_v = v(xring.xbias.otail)-v(vctl)
let ota_error_mv = 1000*(vctl_v-vrep_v)
if abs(ota_error_mv) > 50 or vbn_v < 0.4 or vbn_v > 1.2
  echo "Error: the replica is out of regulation, vctl = $&vctl_v, vrep = $&vrep_v, vbn = $&vbn_v"
  quit 1
end
echo "vctl_v = $&vctl_v"
echo "vbn_v = $&vbn_v"
echo "ota_error_mv = $&ota_error_mv"
echo "ota_tail_vsd_v = $&ota_tail_vsd_v"
echo "ota_pair_vsg_v = $&ota_pair_vsg_v"

* LOOP GAIN
alter vloop acmag=1
ac dec 20 10 1g
alter vloop acmag=0
alter iinj acmag=1
ac dec 20 10 1g

let vv = ac1.v(vctl)
let iv = ac1.i(vloop)
let vi = ac2.v(vctl)
let ii = ac2.i(vloop)
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
let low_gain = loopmag[0]
if low_gain < 10
  echo "Error: low-frequency loop gain only $&low_gain"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop
.endc
.end
