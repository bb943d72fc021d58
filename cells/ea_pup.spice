.subckt ea_pup D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends ea_pup
