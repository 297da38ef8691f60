.subckt size_cascode_bias D G S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=0.76 l=20
XM1 X0_1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=0.76 l=20
XM2 X0_1 G D B sky130_fd_pr__pfet_g5v0d10v5 w=0.76 l=20
XM3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=0.76 l=20
.ends size_cascode_bias
