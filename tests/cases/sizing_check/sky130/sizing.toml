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

[offset]
target_mv = 1.2
sized_for_mv = 1.2
worst_mv = 1.15
worst_corner = "ff_hot"
predicted_mv = 1.1
target_met = true

[output_mirror]
cell = "size_output_mirror"
kind = "pmos"
input_units = 1
output_units = 2
width_um = 10.0
length_um = 20.0
series = 2
cascode = true
cascode_width_um = 10.0
cascode_length_um = 1.0
input_current_a = 1.0e-6
sigma_ratio_pct = 0.319

[discharge_mirror]
cell = "size_discharge_mirror"
kind = "nmos"
input_units = 2
output_units = 2
width_um = 2.0
length_um = 20.0
series = 2
cascode = true
cascode_width_um = 2.0
cascode_length_um = 5.0
input_current_a = 1.0e-7
sigma_ratio_pct = 0.808

[cascode_bias]
cell = "size_cascode_bias"
mirror_cell = "size_output_mirror"
width_um = 0.76
length_um = 20.0
series = 2
current_a = 5.0e-8
mirror_input_a = 2.0e-5
body_factor = 0.3
diode_vsg_v = 1.4177
unit_vsd_v = 0.18

[load_pole]
cell = "size_load"
kind = "nmos"
width_um = 1.45
length_um = 20.0
series = 2
fingers = 1
corner = "ff_hot"
temp = 85.0
vdd = 3.6
current_a = 7.5e-8
devices = 2
gm_s = 5.51e-7
gate_capacitance_f = 2.34e-13
pole_hz = 3.76e+5

[headroom]
figure = "pair_vsd_v"
corner = "ff_hot"
temp = 85.0
vdd = 2.6
pair_cell = "size_pair_unit"
load_cell = "size_load"
vref_v = 0.7
current_a = 7.5e-8
pair_vsg_v = 0.69
load_vgs_v = 0.932
vsd_v = 0.458

[area.ota]
gate_um2 = 400.0
drawn_um2 = 3000.0
plan_um2 = 6000.0

[area.output_mirror]
gate_um2 = 2000.0
drawn_um2 = 11000.0
plan_um2 = 16000.0

[area.discharge_mirror]
gate_um2 = 1500.0
drawn_um2 = 1900.0
plan_um2 = 2000.0
