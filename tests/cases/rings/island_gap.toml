# The left side beside the second hole goes on tap, li and met1, between the
# joints of the two strips, which opens that hole to the outside.
cell = "rings_island_gap"
parts = [
    "island",
    "matched_row",
    { part = "matched_row", at = [0, 7.5] },
    { part = "matched_row", at = [0, 15] },
]
exit = 1
expect = [
    "rings: rings_island_gap: ring B (0.000, 0.000) to (24.000, 23.000): gap in tap at (0.000, 8.000) to (0.500, 15.000)",
    "rings: rings_island_gap: ring B (0.000, 0.000) to (24.000, 23.000): gap in li at (0.000, 8.000) to (0.500, 15.000)",
    "rings: rings_island_gap: ring B (0.000, 0.000) to (24.000, 23.000): gap in met1 at (0.000, 8.000) to (0.500, 15.000)",
]
absent = ["joins", "lies in no guard ring", "strip"]

[[cut]]
layers = ["tap", "li", "met1"]
box = [0, 8, 0.5, 15]
