# The capacitor has no met3 under it.
cell = "rings_island_capacitor_no_plate"
parts = ["island", "matched_row", "capacitor"]
exit = 1
expect = ["rings: rings_island_capacitor_no_plate: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island has no met3 under it for a lower plate"]

[[cut]]
layers = ["met3"]
box = [2.5, 2.5, 21.5, 20.5]
