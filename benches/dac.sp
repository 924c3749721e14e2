* dac: static transfer of idac_ptat, idac_ctat and idac_freq

* One dc sweep of 128 points. Point n sets F = n, and for n = 0 to 6 sets
* TN = TP = 0, 1, 2, 4, 8, 16 and 31 (31 from then on). A swapped or misrouted
* temperature bit reads an error of 50% or more.

vsup vdd 0 {vdd}

* stand-in for ptat_core's vbp and ctat_gen's vbc: 2 uA into 10 unit devices
ibp vbp 0 2u
xbp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
ibc vbc 0 2u
xbc0 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc1 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc2 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc3 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc4 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc5 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc6 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc7 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc8 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbc9 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bench reference at iref: 10 uA sunk, 10 MOhm and 1 pF across it
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* codes: one swept source, vcode = n = 0..127, sets F = n on idac_freq and, for n = 0..6,
* TN = TP = 0, 1, 2, 4, 8, 16, 31 on the temperature DACs (31 from n = 6 on). Each pin is
* driven to 0 or vdd by a behavioural source (bench stimulus) through 1 kOhm. One sweep keeps
* the run to one analysis, read once; 128 ops in an alter loop took 2.5 times as long.
vcode code 0 dc 0
rcode code 0 1meg
btc tc 0 v = v(code) < 0.5 ? 0 : v(code) < 1.5 ? 1 : v(code) < 2.5 ? 2 : v(code) < 3.5 ? 4 : v(code) < 4.5 ? 8 : v(code) < 5.5 ? 16 : 31
rtc tc 0 1meg
.func bit(x, k) {floor((x + 0.5) / 2^k) - 2 * floor((x + 0.5) / 2^(k + 1))}
btn0 tn0s 0 v = v(vdd) * bit(v(tc), 0)
btn1 tn1s 0 v = v(vdd) * bit(v(tc), 1)
btn2 tn2s 0 v = v(vdd) * bit(v(tc), 2)
btn3 tn3s 0 v = v(vdd) * bit(v(tc), 3)
btn4 tn4s 0 v = v(vdd) * bit(v(tc), 4)
rtn0 tn0s tn0 1k
rtn1 tn1s tn1 1k
rtn2 tn2s tn2 1k
rtn3 tn3s tn3 1k
rtn4 tn4s tn4 1k
btp0 tp0s 0 v = v(vdd) * bit(v(tc), 0)
btp1 tp1s 0 v = v(vdd) * bit(v(tc), 1)
btp2 tp2s 0 v = v(vdd) * bit(v(tc), 2)
btp3 tp3s 0 v = v(vdd) * bit(v(tc), 3)
btp4 tp4s 0 v = v(vdd) * bit(v(tc), 4)
rtp0 tp0s tp0 1k
rtp1 tp1s tp1 1k
rtp2 tp2s tp2 1k
rtp3 tp3s tp3 1k
rtp4 tp4s tp4 1k
bf0 f0s 0 v = v(vdd) * bit(v(code), 0)
bf1 f1s 0 v = v(vdd) * bit(v(code), 1)
bf2 f2s 0 v = v(vdd) * bit(v(code), 2)
bf3 f3s 0 v = v(vdd) * bit(v(code), 3)
bf4 f4s 0 v = v(vdd) * bit(v(code), 4)
bf5 f5s 0 v = v(vdd) * bit(v(code), 5)
bf6 f6s 0 v = v(vdd) * bit(v(code), 6)
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k
rf6 f6s f6 1k

* the three DACs
xptat vdd 0 vbp tn4 tn3 tn2 tn1 tn0 outp idac_ptat
xctat vdd 0 vbc tp4 tp3 tp2 tp1 tp0 outc idac_ctat
xfreq vdd 0 iref f6 f5 f4 f3 f2 f1 f0 outf idac_freq

* next stage: the replica bias's NMOS diode at ictl, through 0 V ammeters
vmp outp ldp 0
xlp0 ldp ldp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlp1 ldp ldp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vmc outc ldc 0
xlc0 ldc ldc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlc1 ldc ldc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vmf outf ldf 0
xlf0 ldf ldf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlf1 ldf ldf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* starting values for each operating point. signoff runs ngspice with ngbehavior=hsa, under
* which every point of a dc sweep starts afresh; from nothing, about a third of the points needed
* gmin stepping. With these hints none does. Nodes inside the temperature DACs: the bits' switch
* sources sK and the dumps.
.nodeset v(vbp)={vdd-1.2} v(vbc)={vdd-1.2} v(iref)={vdd-0.75} v(outp)=0.6 v(ldp)=0.6 v(outc)=0.6 v(ldc)=0.6
+ v(outf)=0.7 v(ldf)=0.7
+ v(xptat.s0)=1.1 v(xptat.s1)=1.1 v(xptat.s2)=1.1 v(xptat.s3)=1.1 v(xptat.s4)=1.1 v(xptat.dump)=0.7
+ v(xctat.s0)=1.1 v(xctat.s1)=1.1 v(xctat.s2)=1.1 v(xctat.s3)=1.1 v(xctat.s4)=1.1 v(xctat.dump)=0.7

.control
save i(vmp) i(vmc) i(vmf) v(code) v(tc) v(iref)
dc vcode 0 127 1
* a sweep that stopped short leaves fewer than 128 points: then no figure is printed
let npts = length(v(code))
if npts = 128
  let ip = i(vmp) * 1e6
  let ic = i(vmc) * 1e6
  let ifr = i(vmf) * 1e6
  let tcode = v(tc)
  let fcode = v(code)
  let wt = vector(5)
  let wt = 2^wt
  * slots 0..6 hold TN = TP = 0, 1, 2, 4, 8, 16, 31
  let ptat_zero_ua = ip[0]
  let ptat_lsb_ua = ip[1]
  let ptat_fs_ua = ip[6]
  let plsb = (ip[6] - ip[0]) / 31
  let perr = ((ip[1,5] - ip[0]) - wt * plsb) / (wt * plsb) * 100
  let ptat_bit_error_pct = vecmax(abs(perr))
  let ctat_zero_ua = ic[0]
  let ctat_lsb_ua = ic[1]
  let ctat_fs_ua = ic[6]
  let clsb = (ic[6] - ic[0]) / 31
  let cerr = ((ic[1,5] - ic[0]) - wt * clsb) / (wt * clsb) * 100
  let ctat_bit_error_pct = vecmax(abs(cerr))
  let freq_i0_ua = ifr[0]
  let freq_i64_ua = ifr[64]
  let freq_i127_ua = ifr[127]
  let flsb = (ifr[127] - ifr[0]) / 127
  let freq_lsb_ua = flsb
  let steps = ifr[1,127] - ifr[0,126]
  let freq_dnl_lsb = vecmax(abs(steps - flsb)) / flsb
  let freq_inl_lsb = vecmax(abs(ifr - ifr[0] - fcode * flsb)) / flsb
  let iref_pin_v = vecmin(v(iref))
  print ptat_zero_ua ptat_lsb_ua ptat_fs_ua ptat_bit_error_pct
  print ctat_zero_ua ctat_lsb_ua ctat_fs_ua ctat_bit_error_pct
  print freq_i0_ua freq_i64_ua freq_i127_ua freq_lsb_ua freq_dnl_lsb freq_inl_lsb
  print iref_pin_v
else
  echo dac bench: the sweep gave $&npts points, not 128, so no figure is printed
end
.endc
.end
