# One transistor of one gate, H over P and Q, with no dummies.

[[shape]]
layers = ["diff"]
boxes = [[3, 3, 5, 5]]

[[shape]]
layers = ["nsdm"]
boxes = [[2.875, 2.875, 5.125, 5.125]]

[[shape]]
layers = ["poly"]
boxes = [[3.75, 2.8, 4.25, 5.9], [3.5, 5.4, 4.5, 5.9]]

[[shape]]
layers = ["licon"]
boxes = [[3.915, 5.565, 4.085, 5.735], [3.215, 3.915, 3.385, 4.085], [4.615, 3.915, 4.785, 4.085]]

[[shape]]
layers = ["li"]
boxes = [[3.6, 5.45, 4.4, 5.85], [3.1, 3.5, 3.5, 4.9], [4.5, 3.5, 4.9, 4.9]]

[[label]]
layer = "li"
text = "P"
at = [3.3, 4.5]

[[label]]
layer = "li"
text = "Q"
at = [4.7, 4.5]

[[label]]
layer = "li"
text = "H"
at = [4, 5.65]
