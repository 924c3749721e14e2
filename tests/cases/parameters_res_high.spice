* Sheet resistance of res_xhigh_po at a high corner, in the kit's form
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*48.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
