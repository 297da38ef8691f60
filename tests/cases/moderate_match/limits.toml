kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "association_match"
figure = "assoc.match_pct"
max = 5
unit = "%"

[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_err_pct"
max = 1
unit = "%"
