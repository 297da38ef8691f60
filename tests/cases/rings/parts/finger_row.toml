# One device of two fingers, S G D G S, with no dummies.

[[shape]]
layers = ["diff"]
boxes = [[3, 3, 7, 5]]

[[shape]]
layers = ["nsdm"]
boxes = [[2.875, 2.875, 7.125, 5.125]]

[[shape]]
layers = ["poly"]
boxes = [[4, 2.8, 4.5, 5.9], [5.5, 2.8, 6, 5.9], [4, 5.4, 6, 5.9]]

[[shape]]
layers = ["licon"]
boxes = [
    [4.915, 5.565, 5.085, 5.735],
    [3.415, 3.915, 3.585, 4.085],
    [4.915, 3.915, 5.085, 4.085],
    [6.415, 3.915, 6.585, 4.085],
]

[[shape]]
layers = ["li"]
boxes = [
    [4.1, 5.45, 5.9, 5.85],
    [3.3, 2.0, 3.7, 4.9],
    [4.8, 3.5, 5.2, 4.9],
    [6.3, 2.0, 6.7, 4.9],
    [3.3, 2.0, 6.7, 2.4],
]

[[label]]
layer = "li"
text = "S"
at = [5, 2.2]

[[label]]
layer = "li"
text = "D"
at = [5, 4.5]

[[label]]
layer = "li"
text = "G"
at = [5, 5.65]
