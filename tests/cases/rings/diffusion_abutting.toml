# A second transistor's diffusion abuts the ring's right side. Where tap and
# diffusion share a layer the two merge, and the check cannot tell the ring
# from the diffusion, so it fails the loop rather than guess.
cell = "rings_diffusion_abutting"
parts = ["ring", "matched_row"]
exit = 0
expect = ["rings: rings_diffusion_abutting: ok (1 rings, 1 matched rows)"]

[[shape]]
layers = ["diff"]
boxes = [[10.5, 1, 11.5, 3]]

[[shape]]
layers = ["poly"]
boxes = [[10.8, 0.8, 11.2, 3.2]]

[kit.sg13g2]
exit = 1
expect = [
    "rings: rings_diffusion_abutting: ring B (0.000, 0.000) to (12.000, 8.000): tap loop holds the gate at (10.800, 1.000) to (11.200, 3.000), so the ring cannot be told from transistor diffusion",
]
