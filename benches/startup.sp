Bias start-up from a 1 us supply ramp

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 1
vss vss 0 0

* BIAS
xptat vdd vss vbp vbe ptat_core
xctat vdd vss vbp vbe vbc ctat_gen

* DAC MIRRORS AS LOAD
* 31 unit devices on each gate line, drains held near 0.8 V by an NMOS diode.
xlp1 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp2 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp3 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp4 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp5 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp6 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp7 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp8 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp9 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp10 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp11 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp12 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp13 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp14 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp15 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp16 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp17 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp18 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp19 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp20 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp21 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp22 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp23 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp24 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp25 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp26 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp27 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp28 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp29 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp30 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp31 lpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
vlp lpd lpdn 0
xlpn lpdn lpdn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58
xlc1 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc2 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc3 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc4 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc5 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc6 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc7 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc8 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc9 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc10 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc11 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc12 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc13 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc14 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc15 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc16 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc17 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc18 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc19 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc20 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc21 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc22 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc23 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc24 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc25 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc26 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc27 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc28 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc29 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc30 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlc31 lcd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
vlc lcd lcdn 0
xlcn lcdn lcdn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.58 pd=12.58

* WIRE LOAD
* Estimated routing capacitance until the bias is drawn.
cwp vbp vss 5f
cwc vbc vss 5f
cwe vbe vss 5f

* The ammeters vlp and vlc carry 31 copies of the PTAT and CTAT branch currents. Gear
* integration keeps trapezoidal ringing out of these branch currents.
.option method=gear

.control
set num_threads=1
* uic: the circuit starts unpowered. The operating point at VDD = 0 can land on a false
* root of res_xhigh_po, with R1's top at kilovolts, which no powered-down part holds.
tran 10n 40u uic

meas tran vdd_end find v(vdd) at=40u
let vdd_90 = 0.9*vdd_end
meas tran t90 when v(vdd)=vdd_90 rise=1

meas tran ptat_end avg i(vlp) from=38u to=40u
meas tran ptat_mid avg i(vlp) from=33u to=35u
meas tran ctat_end avg i(vlc) from=38u to=40u
meas tran ctat_mid avg i(vlc) from=33u to=35u

* A core stuck at zero current also looks settled, so check the level first.
if ptat_end < 2u or ctat_end < 2u
  echo "Error: bias did not start, PTAT $&ptat_end A, CTAT $&ctat_end A into 31 units"
  quit 1
end
if abs(ptat_mid/ptat_end - 1) > 0.002 or abs(ctat_mid/ctat_end - 1) > 0.002
  echo "Error: bias still moving at the end of the run"
  quit 1
end

let ptat_error = abs(i(vlp)/ptat_end - 1)
let ctat_error = abs(i(vlc)/ctat_end - 1)
meas tran ptat_in when ptat_error=0.01 cross=last
meas tran ctat_in when ctat_error=0.01 cross=last
let settle = (ptat_in - t90)*1e6
let ctat_settle = (ctat_in - t90)*1e6
echo "settle_us = $&settle"
echo "ctat_settle_us = $&ctat_settle"

* TRIMMED START-UP
* The 31 copies stand for the DACs at full scale. Their time to 0.3% of the final value
* is the start-up time of a trimmed part, where the PTAT and CTAT loops are slower than
* the ring and the frequency DAC.
meas tran ptat_fs_in when ptat_error=0.003 cross=last
meas tran ctat_fs_in when ctat_error=0.003 cross=last
let ptat_fs_settle = (ptat_fs_in - t90)*1e6
let ctat_fs_settle = (ctat_fs_in - t90)*1e6
echo "ptat_fs_settle_us = $&ptat_fs_settle"
echo "ctat_fs_settle_us = $&ctat_fs_settle"
.endc
.end
