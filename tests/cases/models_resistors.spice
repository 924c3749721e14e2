* The temperature lines of res_xhigh_po in the kit's form, with its body reduced to a plain resistor
.subckt sky130_fd_pr__res_high_po r0 r1 sub w=1 l=1
rbody r0 r1 resbody r = 1k
.model resbody r tc1 = -1e-3 tc2 = 1e-6 tnom = 25
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {2000*l/w}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25

.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends sky130_fd_pr__res_xhigh_po
