# Substrate ring around (0.5, 0.5) to (11.5, 7.5). The left side carries a
# single contact of each kind, the fewest that the check accepts.

[[shape]]
layers = ["tap", "li", "met1"]
boxes = [[0, 0, 12, 0.5], [0, 7.5, 12, 8], [0, 0.5, 0.5, 7.5], [11.5, 0.5, 12, 7.5]]

[[shape]]
layers = ["licon", "mcon"]
boxes = [
    [1.915, 0.165, 2.085, 0.335],
    [5.915, 0.165, 6.085, 0.335],
    [9.915, 0.165, 10.085, 0.335],
    [1.915, 7.665, 2.085, 7.835],
    [5.915, 7.665, 6.085, 7.835],
    [9.915, 7.665, 10.085, 7.835],
    [0.165, 3.915, 0.335, 4.085],
    [11.665, 1.915, 11.835, 2.085],
    [11.665, 5.915, 11.835, 6.085],
]

[[shape]]
layers = ["psdm"]
boxes = [[-0.125, -0.125, 12.125, 8.125]]

[[shape]]
layers = ["hvi"]
boxes = [[-0.5, -0.5, 12.5, 8.5]]

[[label]]
layer = "met1"
text = "B"
at = [6, 0.25]
