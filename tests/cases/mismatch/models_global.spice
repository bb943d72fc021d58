* Matching constants in the form of the kit's models_global.spice, written for tests/eabench.test
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {1.089e-02*sw_mm_scale} ;  Pmos LowVt VT, as an expression
