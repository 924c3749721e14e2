* restart: bias and DACs after a short supply interruption
.include fixture.spice
.include ../spice/replica_bias.spice

* SUPPLY
* Ramp up, settle, then off for t_off between edges of t_edge and back. The bias nodes keep
* whatever charge the interruption leaves on them, unlike a start from an unpowered part.
.param t_on=20u t_edge=1u t_off=2u v_low=0 t_after=40u
.param t_fall={t_on} t_back={t_on+t_edge+t_off} t_stop={t_back+t_edge+t_after}
vsup sup 0 pwl(0 0 1u {vdd} {t_fall} {vdd} {t_fall+t_edge} {v_low} {t_back} {v_low}
+ {t_back+t_edge} {vdd})
rsup sup vdd 1
vss vss 0 0

* BIAS AND DACS
* As the top wires them, with an ammeter on the PTAT DAC's output
xptat vdd vss vbp vbe ptat_core
xctat vdd vss vbp vbe vbc ctat_gen
xdacn vdd vss vbp tn4 tn3 tn2 tn1 tn0 ptat_out idac_ptat
xdacp vdd vss vbc tp4 tp3 tp2 tp1 tp0 ictl idac_ctat
xdacf vdd vss iref f6 f5 f4 f3 f2 f1 f0 ictl idac_freq
vmn ptat_out ictl 0
xref iref vss reference
cw_vbp vbp vss 5f
cw_vbe vbe vss 3f
cw_vbc vbc vss 5f
cw_ictl ictl vss 10f

* CODES
* F = 64 and TN = TP = 31, each pin through 1 kOhm from the supply or from vss
rf6 f6 vdd 1k
rf5 f5 vss 1k
rf4 f4 vss 1k
rf3 f3 vss 1k
rf2 f2 vss 1k
rf1 f1 vss 1k
rf0 f0 vss 1k
rtn4 tn4 vdd 1k
rtn3 tn3 vdd 1k
rtn2 tn2 vdd 1k
rtn1 tn1 vdd 1k
rtn0 tn0 vdd 1k
rtp4 tp4 vdd 1k
rtp3 tp3 vdd 1k
rtp2 tp2 vdd 1k
rtp1 tp1 vdd 1k
rtp0 tp0 vdd 1k

* ICTL LOAD
* The replica bias with the gates of the four cells' tails (five 8/1 units each) on vbn
xbias vdd vss ictl vbn vctl replica_bias
xtail1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=20 mult=20 as=2.32 ad=2.32 ps=16.58 pd=16.58

.save v(vdd) i(vmn)
.options method=gear
* uic: the circuit starts unpowered, as in the startup bench
.tran 10n {t_stop} uic
.control
set num_threads=1
run

* BEFORE THE INTERRUPTION
meas tran vdd_on find v(vdd) at=15u
let vdd_99 = 0.99*vdd_on
let vdd_90 = 0.9*vdd_on
meas tran t_drop when v(vdd)=vdd_99 fall=1
let t_before = t_drop - 2u
let t_early = t_drop - 5u
meas tran ptat_before avg i(vmn) from=t_before to=t_drop
meas tran ptat_early avg i(vmn) from=t_early to=t_before
if ptat_before < 1u
  echo "Error: PTAT DAC gives $&ptat_before A before the interruption"
  quit 1
end
if abs(ptat_early/ptat_before - 1) > 0.002
  echo "Error: PTAT DAC still moving before the interruption"
  quit 1
end

* AFTER THE RETURN
let t_stop_run = time[length(time)-1]
let t_last = t_stop_run - 2u
meas tran t90 when v(vdd)=vdd_90 rise=last
meas tran ptat_end avg i(vmn) from=t_last to=t_stop_run
let ptat_error = abs(i(vmn)/ptat_before - 1)
if abs(ptat_end/ptat_before - 1) > 0.01
* Not back by the end of the run: the run's length after the return is a lower bound.
  let settle = (t_stop_run - t90)*1e6
  echo "PTAT DAC not back within 1% by the end of the run: $&ptat_end A against $&ptat_before A"
else
  meas tran ptat_in when ptat_error=0.01 cross=last
  let settle = (ptat_in - t90)*1e6
end
echo "settle_us = $&settle"
.endc
.end
