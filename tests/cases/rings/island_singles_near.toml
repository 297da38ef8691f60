# The same two devices 5 nm closer form one matched group with no dummies.
cell = "rings_island_singles_near"
parts = ["island", "finger_row", { part = "single_device", at = [4.245, 0] }]
exit = 1
expect = [
    "rings: rings_island_singles_near: row at y 3.000 to 5.000: left end gate at (4.250, 4.000) is not a dummy (gate G, source S, drain D)",
    "rings: rings_island_singles_near: row at y 3.000 to 5.000: right end gate at (8.245, 4.000) is not a dummy (gate H, source P, drain Q)",
]
