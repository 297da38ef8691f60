cell = "rings_li_gap"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_li_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in li at (8.000, 0.000) to (9.000, 0.500)"]
absent = ["gap in tap", "gap in met1", "joins"]

[[cut]]
layers = ["li"]
box = [8, 0, 9, 0.5]
