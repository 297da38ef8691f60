cell = "rings_right_dummy"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_right_dummy: row at y 3.000 to 5.000: right end gate at (6.750, 4.000) is not a dummy (gate G, source OUT, drain S)"]
absent = ["left end"]

[[cut]]
layers = ["poly", "licon"]
box = [7.5, 1.9, 8, 5.2]
