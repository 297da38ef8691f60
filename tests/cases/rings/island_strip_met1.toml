cell = "rings_island_strip_met1"
parts = ["island", "matched_row", { part = "matched_row", at = [0, 7.5] }]
exit = 1
expect = [
    "rings: rings_island_strip_met1: ring B (0.000, 0.000) to (24.000, 23.000): gap in met1 at (0.500, 7.500) to (23.500, 8.000) in the strip between holes 1 and 2",
    "rings: rings_island_strip_met1: ring B (0.000, 0.000) to (24.000, 23.000): no mcon joins li to met1 on the strip between holes 1 and 2 (0.500, 7.500) to (23.500, 8.000)",
]
absent = ["gap in tap", "gap in li", "licon", "side"]

[[cut]]
layers = ["met1"]
box = [0.5, 7.5, 23.5, 8]
