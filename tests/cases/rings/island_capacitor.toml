cell = "rings_island_capacitor"
parts = ["island", "matched_row", "capacitor"]
exit = 0
expect = ["rings: rings_island_capacitor: ok (1 rings, 1 matched rows)"]
