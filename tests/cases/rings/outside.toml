# A second transistor sits outside the ring.
cell = "rings_outside"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_outside: device at (14.000, 3.000) to (14.500, 5.000) lies in no guard ring"]

[[shape]]
layers = ["diff"]
boxes = [[13.5, 3, 15, 5]]

[[shape]]
layers = ["poly"]
boxes = [[14, 2.8, 14.5, 5.2]]
