.subckt size_output_mirror IN OUT VCAS S B
XM0 S S S B sg13_hv_pmos w=10u l=20u
XM1 X0_1 IN S B sg13_hv_pmos w=10u l=20u
XM2 X0 IN X0_1 B sg13_hv_pmos w=10u l=20u
XM3 X0_2 IN S B sg13_hv_pmos w=10u l=20u
XM4 X0 IN X0_2 B sg13_hv_pmos w=10u l=20u
XM5 X1_1 IN S B sg13_hv_pmos w=10u l=20u
XM6 X1 IN X1_1 B sg13_hv_pmos w=10u l=20u
XM7 X1_2 IN S B sg13_hv_pmos w=10u l=20u
XM8 X1 IN X1_2 B sg13_hv_pmos w=10u l=20u
XM9 X2_1 IN S B sg13_hv_pmos w=10u l=20u
XM10 X2 IN X2_1 B sg13_hv_pmos w=10u l=20u
XM11 X2_2 IN S B sg13_hv_pmos w=10u l=20u
XM12 X2 IN X2_2 B sg13_hv_pmos w=10u l=20u
XM13 X3_1 IN S B sg13_hv_pmos w=10u l=20u
XM14 X3 IN X3_1 B sg13_hv_pmos w=10u l=20u
XM15 X3_2 IN S B sg13_hv_pmos w=10u l=20u
XM16 X3 IN X3_2 B sg13_hv_pmos w=10u l=20u
XM17 X4_1 IN S B sg13_hv_pmos w=10u l=20u
XM18 X4 IN X4_1 B sg13_hv_pmos w=10u l=20u
XM19 X4_2 IN S B sg13_hv_pmos w=10u l=20u
XM20 X4 IN X4_2 B sg13_hv_pmos w=10u l=20u
XM21 S S S B sg13_hv_pmos w=10u l=20u
XMC0 S S S B sg13_hv_pmos w=10u l=1u
XMC1 X0 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC2 X0 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC3 X1 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC4 X1 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC5 X2 VCAS IN B sg13_hv_pmos w=10u l=1u
XMC6 X2 VCAS IN B sg13_hv_pmos w=10u l=1u
XMC7 X3 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC8 X3 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC9 X4 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC10 X4 VCAS OUT B sg13_hv_pmos w=10u l=1u
XMC11 S S S B sg13_hv_pmos w=10u l=1u
.ends size_output_mirror
