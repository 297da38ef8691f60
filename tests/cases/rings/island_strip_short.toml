# The tap of the lower strip stops 0.5 short of the ring's right side, while
# its li and met1 reach it.
cell = "rings_island_strip_short"
parts = ["island", "matched_row", { part = "matched_row", at = [0, 7.5] }]
exit = 1
expect = ["rings: rings_island_strip_short: ring B (0.000, 0.000) to (24.000, 23.000): gap in tap at (23.000, 7.500) to (23.500, 8.000) in the strip between holes 1 and 2"]
absent = ["gap in li", "gap in met1", "joins"]

[[cut]]
layers = ["tap"]
box = [23, 7.5, 23.5, 8]
