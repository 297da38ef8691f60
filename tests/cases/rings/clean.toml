cell = "rings_clean"
parts = ["ring", "matched_row"]
exit = 0
expect = ["rings: rings_clean: ok (1 rings, 1 matched rows)"]
