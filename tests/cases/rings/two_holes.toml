# A tap bar splits the ring's window in two.
cell = "rings_two_holes"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_two_holes: ring B (0.000, 0.000) to (12.000, 8.000): tap is not one rectangular loop (2 holes, 12 corners), and the check knows only rectangular rings"]

[[shape]]
layers = ["tap"]
boxes = [[10, 0.5, 10.5, 7.5]]
