# Two devices of one row with no dummies, member_space (2.0) apart. Each is a
# group of its own and is not matched.
cell = "rings_island_singles"
parts = ["island", "finger_row", { part = "single_device", at = [4.25, 0] }]
exit = 0
expect = ["rings: rings_island_singles: ok (1 rings, 0 matched rows)"]
