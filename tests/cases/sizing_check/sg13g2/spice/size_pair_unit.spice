.subckt size_pair_unit D G S B
XM0 D G S B sg13_hv_pmos w=9.9u l=5u
XM1 D G S B sg13_hv_pmos w=9.9u l=5u
XM2 D G S B sg13_hv_pmos w=9.9u l=5u
XM3 D G S B sg13_hv_pmos w=9.9u l=5u
.ends size_pair_unit
