* Transistor mismatch lines in the kit's form, with round made-up numbers: a delvto term
* that scales with 1/sqrt(W L mult), in the instance line (first) or through a parameter
* that delvto multiplies by geometry factors (second)

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0
+ swx_nrds = {361*nf/w+1489}

Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) * MC_MM_SWITCH*AGAUSS(0,1.0,1)
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt*(0.01*8/l+0.99)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

.model plowvt_model.1 pmos
+ level = 54 lmin = 1E-6 lmax = 2E-5
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.1/l+0.9)*(0.2/w+0.8)}

.model nshort_model.1 nmos
+ level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_nomm  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8_nomm  d g s b nplain_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8}
.model nplain_model.1 nmos
.ends sky130_fd_pr__nfet_01v8_nomm
