# The second group starts 5 nm short of member_space, so both form one group,
# which ends in a dummy on either side.
cell = "rings_island_groups_near"
parts = ["island", "matched_row", { part = "matched_row", at = [7.495, 0] }]
exit = 0
expect = ["rings: rings_island_groups_near: ok (1 rings, 1 matched rows)"]
