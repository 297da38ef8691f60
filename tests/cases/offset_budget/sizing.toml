kit = "sky130"
corner = "tt"
temp = 27.0
vdd = 3.3

[offset]
target_mv = 1.2
sized_for_mv = 1.35
worst_mv = 1.3497
worst_corner = "ff_hot"
predicted_mv = 1.3176
target_met = false
