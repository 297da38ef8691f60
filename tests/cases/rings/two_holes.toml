# A tap bar splits the ring's window in two from bottom to top. It has neither
# contacts nor metal, and the holes on either side stand side by side.
cell = "rings_two_holes"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_two_holes: ring B (0.000, 0.000) to (12.000, 8.000): tap at (10.000, 0.500) to (10.500, 7.500) crosses the ring's inside from bottom to top, so its holes stand side by side, and the check knows only holes stacked between full-width strips"]

[[shape]]
layers = ["tap"]
boxes = [[10, 0.5, 10.5, 7.5]]
