.subckt size_load D G S B
XM0 S S S B sg13_hv_nmos w=4.15u l=20u
XM1 X0_1 G S B sg13_hv_nmos w=4.15u l=20u
XM2 D G X0_1 B sg13_hv_nmos w=4.15u l=20u
XM3 S S S B sg13_hv_nmos w=4.15u l=20u
.ends size_load
