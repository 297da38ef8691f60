# The second group starts member_space (2.0) after the first ends, so the two
# stay apart.
cell = "rings_island_groups_apart"
parts = ["island", "matched_row", { part = "matched_row", at = [7.5, 0] }]
exit = 0
expect = ["rings: rings_island_groups_apart: ok (1 rings, 2 matched rows)"]
