.subckt size_output_mirror IN OUT VCAS S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM1 X0_1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM2 X0 IN X0_1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM3 X0_2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM4 X0 IN X0_2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM5 X1_1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM6 X1 IN X1_1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM7 X1_2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM8 X1 IN X1_2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM9 X2_1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM10 X2 IN X2_1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM11 X2_2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM12 X2 IN X2_2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XM13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20
XMC0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC1 OUT VCAS X0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC2 OUT VCAS X0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC3 IN VCAS X1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC4 IN VCAS X1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC5 OUT VCAS X2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC6 OUT VCAS X2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XMC7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends size_output_mirror
