.subckt size_output_mirror IN OUT S B
XM0 S S S B sg13_hv_nmos w=10u l=20u
XM1 X0_1 IN S B sg13_hv_nmos w=10u l=20u
XM2 OUT IN X0_1 B sg13_hv_nmos w=10u l=20u
XM3 X0_2 IN S B sg13_hv_nmos w=10u l=20u
XM4 OUT IN X0_2 B sg13_hv_nmos w=10u l=20u
XM5 X1_1 IN S B sg13_hv_nmos w=10u l=20u
XM6 OUT IN X1_1 B sg13_hv_nmos w=10u l=20u
XM7 X1_2 IN S B sg13_hv_nmos w=10u l=20u
XM8 OUT IN X1_2 B sg13_hv_nmos w=10u l=20u
XM9 X2_1 IN S B sg13_hv_nmos w=10u l=20u
XM10 IN IN X2_1 B sg13_hv_nmos w=10u l=20u
XM11 X2_2 IN S B sg13_hv_nmos w=10u l=20u
XM12 IN IN X2_2 B sg13_hv_nmos w=10u l=20u
XM13 X3_1 IN S B sg13_hv_nmos w=10u l=20u
XM14 OUT IN X3_1 B sg13_hv_nmos w=10u l=20u
XM15 X3_2 IN S B sg13_hv_nmos w=10u l=20u
XM16 OUT IN X3_2 B sg13_hv_nmos w=10u l=20u
XM17 X4_1 IN S B sg13_hv_nmos w=10u l=20u
XM18 OUT IN X4_1 B sg13_hv_nmos w=10u l=20u
XM19 X4_2 IN S B sg13_hv_nmos w=10u l=20u
XM20 OUT IN X4_2 B sg13_hv_nmos w=10u l=20u
XM21 S S S B sg13_hv_nmos w=10u l=20u
.ends size_output_mirror
