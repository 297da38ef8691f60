cell = "rings_contact_row"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_contact_row: ring B (0.000, 0.000) to (12.000, 8.000): no licon joins tap to li on the left side (0.000, 0.500) to (0.500, 7.500)"]
absent = ["gap", "mcon"]

[[cut]]
layers = ["licon"]
box = [0, 0.5, 0.5, 7.5]
