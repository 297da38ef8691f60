# A second transistor's diffusion ends one database unit short of the ring's
# right side, the nearest that keeps it apart from a tap on the same layer.
cell = "rings_diffusion_apart"
parts = ["ring", "matched_row"]
exit = 0
expect = ["rings: rings_diffusion_apart: ok (1 rings, 1 matched rows)"]

[[shape]]
layers = ["diff"]
boxes = [[10.5, 1, 11.499, 3]]

[[shape]]
layers = ["poly"]
boxes = [[10.8, 0.8, 11.2, 3.2]]
