.subckt size_load D G S B
XM0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=20
XM1 X0_1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=20
XM2 D G X0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=20
XM3 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=20
.ends size_load
