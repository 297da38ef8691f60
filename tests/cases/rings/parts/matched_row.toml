# One row of six gates over one diffusion, S d S A IN A S B OUT B S d S,
# where d is a dummy tied to S and A and B share the gate strap G.

[[shape]]
layers = ["diff"]
boxes = [[2, 3, 8.5, 5]]

[[shape]]
layers = ["nsdm"]
boxes = [[1.875, 2.875, 8.625, 5.125]]

# dummy gates, contacted below the row
[[shape]]
layers = ["poly"]
boxes = [[2.5, 1.9, 3, 5.2], [7.5, 1.9, 8, 5.2]]

[[shape]]
layers = ["licon"]
boxes = [[2.665, 2.065, 2.835, 2.235], [7.665, 2.065, 7.835, 2.235]]

# active gates and their strap
[[shape]]
layers = ["poly"]
boxes = [[3.5, 2.8, 4, 5.9], [4.5, 2.8, 5, 5.9], [5.5, 2.8, 6, 5.9], [6.5, 2.8, 7, 5.9], [3.5, 5.4, 7, 5.9]]

[[shape]]
layers = ["licon"]
boxes = [[5.165, 5.565, 5.335, 5.735]]

[[shape]]
layers = ["li"]
boxes = [[3.6, 5.45, 6.9, 5.85]]

# source and drain columns, S joined by an li bus below the row
[[shape]]
layers = ["licon"]
boxes = [
    [2.165, 3.915, 2.335, 4.085],
    [3.165, 3.915, 3.335, 4.085],
    [4.165, 3.915, 4.335, 4.085],
    [5.165, 3.915, 5.335, 4.085],
    [6.165, 3.915, 6.335, 4.085],
    [7.165, 3.915, 7.335, 4.085],
    [8.165, 3.915, 8.335, 4.085],
]

[[shape]]
layers = ["li"]
boxes = [
    [2.05, 1.9, 2.45, 4.9],
    [3.05, 1.9, 3.45, 4.9],
    [4.05, 3.5, 4.45, 4.9],
    [5.05, 1.9, 5.45, 4.9],
    [6.05, 3.5, 6.45, 4.9],
    [7.05, 1.9, 7.45, 4.9],
    [8.05, 1.9, 8.45, 4.9],
    [2.05, 1.9, 8.45, 2.4],
]

[[label]]
layer = "li"
text = "S"
at = [5.25, 2.1]

[[label]]
layer = "li"
text = "IN"
at = [4.25, 4.5]

[[label]]
layer = "li"
text = "OUT"
at = [6.25, 4.5]

[[label]]
layer = "li"
text = "G"
at = [5.25, 5.65]
