* dac_ramp: idac_freq output after a 0.2 us supply ramp, at F = 64 and F = 127
.include ../spice/saccade_ring.spice
.include fixture.spice

.param t_ramp=200n t_stop=1u
.param ramp=1

* SUPPLY AND REFERENCES
vdd vdd 0 pwl(0 {(1-ramp)*vdd} {t_ramp} {vdd})
xref64 iref64 0 reference
xref127 iref127 0 reference

* CODES
* The pins rise with the supply, as static pins at the supply's levels do.
xcode64 f64_6 f64_5 f64_4 f64_3 f64_2 f64_1 f64_0 0 code_steps first=64 second=64 third=64
+ t_ramp={t_ramp} ramp={ramp}
xcode127 f127_6 f127_5 f127_4 f127_3 f127_2 f127_1 f127_0 0 code_steps first=127 second=127 third=127
+ t_ramp={t_ramp} ramp={ramp}

* DACS INTO THE ICTL DIODE
xdac64 vdd 0 iref64 f64_6 f64_5 f64_4 f64_3 f64_2 f64_1 f64_0 out64 idac_freq
vm64 out64 ictl64 0
xld64 ictl64 ictl64 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdac127 vdd 0 iref127 f127_6 f127_5 f127_4 f127_3 f127_2 f127_1 f127_0 out127 idac_freq
vm127 out127 ictl127 0
xld127 ictl127 ictl127 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

.save v(vdd) i(vm64) i(vm127)
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RAMP
tran 1n 1u 0 1n uic
wrdata dac_ramp.data v(vdd) i(vm64) i(vm127)
destroy all

* FINAL VALUES FROM THE OPERATING POINT
* A short run from the operating point gives the final currents in the same file format.
alterparam ramp=0
reset
tran 1n 10n 0 1n
wrdata dac_ramp_op.data i(vm64) i(vm127)
.endc
.end
