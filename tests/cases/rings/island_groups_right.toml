# The right group loses its left dummy.
cell = "rings_island_groups_right"
parts = ["island", "matched_row", { part = "matched_row", at = [11, 0] }]
exit = 1
expect = ["rings: rings_island_groups_right: row at y 3.000 to 5.000, group at x 14.500 to 19.000: left end gate at (14.750, 4.000) is not a dummy (gate G, source S, drain IN)"]
absent = ["right end", "group at x 2.500"]

[[cut]]
layers = ["poly", "licon"]
box = [13.5, 1.9, 14, 5.2]
