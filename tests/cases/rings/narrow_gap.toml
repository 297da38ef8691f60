# One database unit of tap is cut from the top side.
cell = "rings_narrow_gap"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_narrow_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in tap at (4.000, 7.500) to (4.001, 8.000)"]
absent = ["gap in li", "gap in met1", "joins"]

[[cut]]
layers = ["tap"]
box = [4, 7.5, 4.001, 8]
