# An island of three rows with a matched row in each hole.
cell = "rings_island"
parts = [
    "island",
    "matched_row",
    { part = "matched_row", at = [0, 7.5] },
    { part = "matched_row", at = [0, 15] },
]
exit = 0
expect = ["rings: rings_island: ok (1 rings, 3 matched rows)"]
