.subckt ea_nbias D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=4
.ends ea_nbias
