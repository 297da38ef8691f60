kit = "sky130"
corner = "tt"
temp = 27.0
vdd = 3.3

[pair_device]
cell = "size_pair_unit"
kind = "pmos"
width_um = 4.0
length_um = 1.0
fingers = 4
vds_v = 1.65
id_a = 1.95e-7
vgs_v = 0.9
gm_s = 4.15e-6
inversion = 0.5

[output_mirror]
cell = "size_output_mirror"
kind = "pmos"
input_units = 1
output_units = 2
width_um = 3.0
length_um = 2.0
cascode = true
input_current_a = 1.0e-6
sigma_ratio_pct = 4.8
