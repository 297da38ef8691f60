.subckt size_pair_unit D G S B
XM0 D G S B sg13_hv_nmos w=2u l=1u
XM1 D G S B sg13_hv_nmos w=2u l=1u
XM2 D G S B sg13_hv_nmos w=2u l=1u
XM3 D G S B sg13_hv_nmos w=2u l=1u
XM4 D G S B sg13_hv_nmos w=2u l=1u
XM5 D G S B sg13_hv_nmos w=2u l=1u
XM6 D G S B sg13_hv_nmos w=2u l=1u
XM7 D G S B sg13_hv_nmos w=2u l=1u
.ends size_pair_unit
