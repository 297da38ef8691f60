.subckt size_output_mirror IN OUT VCAS S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM1 X0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM2 X0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM3 X1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM4 X1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM5 X2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM6 X2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XM7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC1 X0 VCAS OUT B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC2 X0 VCAS OUT B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC3 X1 VCAS IN B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC4 X1 VCAS IN B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC5 X2 VCAS OUT B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC6 X2 VCAS OUT B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
XMC7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2
.ends size_output_mirror
