# The left group loses its right dummy.
cell = "rings_island_groups_left"
parts = ["island", "matched_row", { part = "matched_row", at = [11, 0] }]
exit = 1
expect = ["rings: rings_island_groups_left: row at y 3.000 to 5.000, group at x 2.500 to 7.000: right end gate at (6.750, 4.000) is not a dummy (gate G, source OUT, drain S)"]
absent = ["left end", "group at x 13.500"]

[[cut]]
layers = ["poly", "licon"]
box = [7.5, 1.9, 8, 5.2]
