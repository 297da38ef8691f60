.subckt size_cascode_bias D G S B
XM0 S S S B sg13_hv_pmos w=2.495u l=20u
XM1 X0_1 G S B sg13_hv_pmos w=2.495u l=20u
XM2 X0_1 G X0_2 B sg13_hv_pmos w=2.495u l=20u
XM3 X0_3 G X0_2 B sg13_hv_pmos w=2.495u l=20u
XM4 X0_3 G D B sg13_hv_pmos w=2.495u l=20u
XM5 S S S B sg13_hv_pmos w=2.495u l=20u
.ends size_cascode_bias
