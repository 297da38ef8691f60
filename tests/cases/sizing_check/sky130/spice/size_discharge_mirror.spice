.subckt size_discharge_mirror IN OUT VCAS S B
XM0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM1 X0_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM2 X0 IN X0_1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM3 X0_2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM4 X0 IN X0_2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM5 X1_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM6 X1 IN X1_1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM7 X1_2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM8 X1 IN X1_2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM9 X2_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM10 X2 IN X2_1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM11 X2_2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM12 X2 IN X2_2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM13 X3_1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM14 X3 IN X3_1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM15 X3_2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM16 X3 IN X3_2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XM17 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XMC0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC1 IN VCAS X0 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC2 IN VCAS X0 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC3 OUT VCAS X1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC4 OUT VCAS X1 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC5 OUT VCAS X2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC6 OUT VCAS X2 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC7 IN VCAS X3 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC8 IN VCAS X3 B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
XMC9 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5
.ends size_discharge_mirror
