# The capacitor and its stack stand beside the island, over no ring.
cell = "rings_capacitor_outside"
parts = ["island", "matched_row", { part = "capacitor", at = [30, 0] }]
exit = 1
expect = ["rings: rings_capacitor_outside: device at (33.000, 3.000) to (51.000, 20.000) lies in no guard ring"]
absent = ["over an island"]
