Frequency DAC reference loop, phase margin at the pin

vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
* 10 uA sunk with 10 MOhm || 1 pF, as in the dac bench
iref iref vss 10u
rref iref vss 10meg
cref iref vss 1p

* CODE AND LOAD
* F = 64, the centre, into the replica bias's NMOS diode
vf6 f6 vss {vdd}
vf5 f5 vss 0
vf4 f4 vss 0
vf3 f3 vss 0
vf2 f2 vss 0
vf1 f1 vss 0
vf0 f0 vss 0
xdac vdd vss iref f6 f5 f4 f3 f2 f1 f0 ictl ota idac_freq
xld ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* LOOP INJECTION
* The loop bench moves the drain of the reference's switch off iref onto the extra port
* ota in its copy of the cells. vloop joins them again, and voltage and then current
* injection there give the loop gain with the line driver's own loop closed (Tian's method).
vloop iref ota 0
iinj vss iref dc 0 ac 0

.control
set num_threads=1
op

* OPERATING POINT
let iref_v = v(iref)
let line_v = v(xdac.line)
let ictl_ua = 1e6*@m.xld.msky130_fd_pr__nfet_01v8[id]
let switch_vsd_v = v(xdac.sd)-v(iref)
if iref_v < 0.4 or switch_vsd_v < 0.15 or ictl_ua < 15 or ictl_ua > 25
  echo "Error: the reference loop is out of regulation, iref = $&iref_v, sd - iref = $&switch_vsd_v, ictl = $&ictl_ua uA"
  quit 1
end
echo "iref_v = $&iref_v"
echo "line_v = $&line_v"
echo "switch_vsd_v = $&switch_vsd_v"
echo "ictl_ua = $&ictl_ua"

* LOOP GAIN
alter vloop acmag=1
ac dec 20 10 1g
alter vloop acmag=0
alter iinj acmag=1
ac dec 20 10 1g

let vv = ac1.v(iref)
let iv = ac1.i(vloop)
let vi = ac2.v(iref)
let ii = ac2.i(vloop)
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
if loopmag[0] < 10
  echo "Error: low-frequency loop gain only $&loopmag[0]"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop
.endc
.end
