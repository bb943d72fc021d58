.subckt ea_pmir D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=1.75 l=8
.ends ea_pmir
