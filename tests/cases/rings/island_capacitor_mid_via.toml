# The mid_via of the stack goes. Only SG13G2 draws that role, between Metal4
# and the plate on Metal5.
cell = "rings_island_capacitor_mid_via"
parts = ["island", "matched_row", "capacitor"]
exit = 0
expect = ["rings: rings_island_capacitor_mid_via: ok (1 rings, 1 matched rows)"]

[[cut]]
layers = ["mid_via"]
box = [11.6, -2.9, 12.4, -2.1]

[kit.sg13g2]
exit = 1
expect = ["rings: rings_island_capacitor_mid_via: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island has its lower plate on no labelled net, not VSS"]
