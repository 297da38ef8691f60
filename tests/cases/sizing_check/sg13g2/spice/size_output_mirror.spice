.subckt size_output_mirror IN OUT S B
XM0 S S S B sg13_hv_nmos w=2u l=2u
XM1 S IN OUT B sg13_hv_nmos w=2u l=2u
XM2 S IN OUT B sg13_hv_nmos w=2u l=2u
XM3 S IN OUT B sg13_hv_nmos w=2u l=2u
XM4 S IN OUT B sg13_hv_nmos w=2u l=2u
XM5 S IN IN B sg13_hv_nmos w=2u l=2u
XM6 S IN IN B sg13_hv_nmos w=2u l=2u
XM7 S IN OUT B sg13_hv_nmos w=2u l=2u
XM8 S IN OUT B sg13_hv_nmos w=2u l=2u
XM9 S IN OUT B sg13_hv_nmos w=2u l=2u
XM10 S IN OUT B sg13_hv_nmos w=2u l=2u
XM11 S S S B sg13_hv_nmos w=2u l=2u
.ends size_output_mirror
