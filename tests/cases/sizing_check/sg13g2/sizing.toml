kit = "sg13g2"
corner = "tt"
temp = 27.0
vdd = 3.3

[pair_device]
cell = "size_pair_unit"
kind = "nmos"
width_um = 2.0
length_um = 1.0
fingers = 8
vds_v = 1.65
id_a = 6.3e-7
vgs_v = 0.55
gm_s = 1.55e-5
inversion = 0.3

[output_mirror]
cell = "size_output_mirror"
kind = "nmos"
input_units = 1
output_units = 4
width_um = 2.0
length_um = 2.0
cascode = false
input_current_a = 1.0e-6
sigma_ratio_pct = 4.0
