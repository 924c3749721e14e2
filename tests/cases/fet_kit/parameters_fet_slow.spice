* Corner shifts in the kit's form, with round made-up numbers; they drop out of the mismatch sigma
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.05+corner_factor*0.0}
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {-0.04+corner_factor*0.0}
