.subckt ea_nin D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends ea_nin
