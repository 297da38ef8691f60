# Two matched groups side by side in the lowest row, 5.5 apart.
cell = "rings_island_groups"
parts = ["island", "matched_row", { part = "matched_row", at = [11, 0] }]
exit = 0
expect = ["rings: rings_island_groups: ok (1 rings, 2 matched rows)"]
