cell = "rings_island_strip_licon"
parts = ["island", "matched_row", { part = "matched_row", at = [0, 7.5] }]
exit = 1
expect = ["rings: rings_island_strip_licon: ring B (0.000, 0.000) to (24.000, 23.000): no licon joins tap to li on the strip between holes 1 and 2 (0.500, 7.500) to (23.500, 8.000)"]
absent = ["gap", "mcon", "side"]

[[cut]]
layers = ["licon"]
box = [0.5, 7.5, 23.5, 8]
