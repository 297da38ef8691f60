# MIM over the island, with no ring of its own. Its lower plate runs down to a
# stack of vias at (12, -2.5), which lands on the VSS bus in met1 below the
# island. The mid_metal and mid_via roles are drawn only where the kit has them.

[[shape]]
layers = ["capm"]
boxes = [[3, 3, 21, 20]]

[[shape]]
layers = ["met3"]
boxes = [[2.5, 2.5, 21.5, 20.5], [11.5, -3, 12.5, 2.5]]

[[shape]]
layers = ["via", "via2", "mid_via"]
boxes = [[11.9, -2.6, 12.1, -2.4]]

[[shape]]
layers = ["met2", "mid_metal"]
boxes = [[11.6, -2.9, 12.4, -2.1]]

[[shape]]
layers = ["met1"]
boxes = [[0, -3, 24, -2]]

[[label]]
layer = "met1"
text = "VSS"
at = [6, -2.5]
