cell = "rings_left_dummy"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_left_dummy: row at y 3.000 to 5.000: left end gate at (3.750, 4.000) is not a dummy (gate G, source S, drain IN)"]
absent = ["right end"]

[[cut]]
layers = ["poly", "licon"]
box = [2.5, 1.9, 3, 5.2]
