cell = "rings_met1_gap"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_met1_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in met1 at (11.500, 3.000) to (12.000, 3.200)"]
absent = ["gap in tap", "gap in li", "joins"]

[[cut]]
layers = ["met1"]
box = [11.5, 3, 12, 3.2]
