* Matching constants in the kit's form, with round made-up numbers
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2e-03 ;  Nmos VT
* a comment line between continuations
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1e-02 ;  Pmos LowVt VT
