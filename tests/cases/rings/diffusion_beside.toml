# A second transistor sits inside the ring, 0.3 from its right side. On a kit
# that draws tap and diffusion on one layer its diffusion is no ring.
cell = "rings_diffusion_beside"
parts = ["ring", "matched_row"]
exit = 0
expect = ["rings: rings_diffusion_beside: ok (1 rings, 1 matched rows)"]

[[shape]]
layers = ["diff"]
boxes = [[10, 1, 11.2, 3]]

[[shape]]
layers = ["poly"]
boxes = [[10.4, 0.8, 10.8, 3.2]]
