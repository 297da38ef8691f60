# Island of three rows on B. The holes are (0.5, 0.5) to (23.5, 7.5), (0.5, 8)
# to (23.5, 15) and (0.5, 15.5) to (23.5, 22.5), with strips at y 7.5 and 15
# between them. The left and right sides carry one contact of each kind beside
# each hole, and the bottom, the top and each strip carry six.

[[shape]]
layers = ["tap", "li", "met1"]
boxes = [
    [0, 0, 24, 0.5],
    [0, 22.5, 24, 23],
    [0, 0.5, 0.5, 22.5],
    [23.5, 0.5, 24, 22.5],
    [0.5, 7.5, 23.5, 8],
    [0.5, 15, 23.5, 15.5],
]

# bottom and top sides
[[shape]]
layers = ["licon", "mcon"]
boxes = [
    [1.915, 0.165, 2.085, 0.335],
    [5.915, 0.165, 6.085, 0.335],
    [9.915, 0.165, 10.085, 0.335],
    [13.915, 0.165, 14.085, 0.335],
    [17.915, 0.165, 18.085, 0.335],
    [21.915, 0.165, 22.085, 0.335],
    [1.915, 22.665, 2.085, 22.835],
    [5.915, 22.665, 6.085, 22.835],
    [9.915, 22.665, 10.085, 22.835],
    [13.915, 22.665, 14.085, 22.835],
    [17.915, 22.665, 18.085, 22.835],
    [21.915, 22.665, 22.085, 22.835],
]

# left and right sides
[[shape]]
layers = ["licon", "mcon"]
boxes = [
    [0.165, 3.915, 0.335, 4.085],
    [0.165, 11.415, 0.335, 11.585],
    [0.165, 18.915, 0.335, 19.085],
    [23.665, 3.915, 23.835, 4.085],
    [23.665, 11.415, 23.835, 11.585],
    [23.665, 18.915, 23.835, 19.085],
]

# strips
[[shape]]
layers = ["licon", "mcon"]
boxes = [
    [1.915, 7.665, 2.085, 7.835],
    [5.915, 7.665, 6.085, 7.835],
    [9.915, 7.665, 10.085, 7.835],
    [13.915, 7.665, 14.085, 7.835],
    [17.915, 7.665, 18.085, 7.835],
    [21.915, 7.665, 22.085, 7.835],
    [1.915, 15.165, 2.085, 15.335],
    [5.915, 15.165, 6.085, 15.335],
    [9.915, 15.165, 10.085, 15.335],
    [13.915, 15.165, 14.085, 15.335],
    [17.915, 15.165, 18.085, 15.335],
    [21.915, 15.165, 22.085, 15.335],
]

[[shape]]
layers = ["psdm"]
boxes = [[-0.125, -0.125, 24.125, 23.125]]

[[shape]]
layers = ["hvi"]
boxes = [[-0.5, -0.5, 24.5, 23.5]]

[[label]]
layer = "met1"
text = "B"
at = [6, 0.25]
