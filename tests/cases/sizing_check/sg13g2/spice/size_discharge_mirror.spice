.subckt size_discharge_mirror IN OUT VCAS S B
XM0 S S S B sg13_hv_nmos w=2u l=20u
XM1 X0_1 IN S B sg13_hv_nmos w=2u l=20u
XM2 X0 IN X0_1 B sg13_hv_nmos w=2u l=20u
XM3 X0_2 IN S B sg13_hv_nmos w=2u l=20u
XM4 X0 IN X0_2 B sg13_hv_nmos w=2u l=20u
XM5 X1_1 IN S B sg13_hv_nmos w=2u l=20u
XM6 X1 IN X1_1 B sg13_hv_nmos w=2u l=20u
XM7 X1_2 IN S B sg13_hv_nmos w=2u l=20u
XM8 X1 IN X1_2 B sg13_hv_nmos w=2u l=20u
XM9 X2_1 IN S B sg13_hv_nmos w=2u l=20u
XM10 X2 IN X2_1 B sg13_hv_nmos w=2u l=20u
XM11 X2_2 IN S B sg13_hv_nmos w=2u l=20u
XM12 X2 IN X2_2 B sg13_hv_nmos w=2u l=20u
XM13 X3_1 IN S B sg13_hv_nmos w=2u l=20u
XM14 X3 IN X3_1 B sg13_hv_nmos w=2u l=20u
XM15 X3_2 IN S B sg13_hv_nmos w=2u l=20u
XM16 X3 IN X3_2 B sg13_hv_nmos w=2u l=20u
XM17 S S S B sg13_hv_nmos w=2u l=20u
XMC0 S S S B sg13_hv_nmos w=2u l=5u
XMC1 IN VCAS X0 B sg13_hv_nmos w=2u l=5u
XMC2 IN VCAS X0 B sg13_hv_nmos w=2u l=5u
XMC3 OUT VCAS X1 B sg13_hv_nmos w=2u l=5u
XMC4 OUT VCAS X1 B sg13_hv_nmos w=2u l=5u
XMC5 OUT VCAS X2 B sg13_hv_nmos w=2u l=5u
XMC6 OUT VCAS X2 B sg13_hv_nmos w=2u l=5u
XMC7 IN VCAS X3 B sg13_hv_nmos w=2u l=5u
XMC8 IN VCAS X3 B sg13_hv_nmos w=2u l=5u
XMC9 S S S B sg13_hv_nmos w=2u l=5u
.ends size_discharge_mirror
