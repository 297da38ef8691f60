.subckt size_pair_unit D G S B
XM0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends size_pair_unit
