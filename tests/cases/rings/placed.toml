# The clean case as an instance, moved, inside an empty top cell.
cell = "rings_placed"
parts = ["ring", "matched_row"]
place = [20, -10]
exit = 0
expect = ["rings: rings_placed: ok (1 rings, 1 matched rows)"]
