# The ring's tap loses its left side, and a transistor's diffusion fills the
# gap. Where tap and diffusion share a layer they merge into one loop, which
# must not pass for a ring. Where they do not, the transistor sits in the
# ring's band, which no li or met1 loop holds.
cell = "rings_diffusion_in_gap"
parts = ["ring", "matched_row"]
exit = 1
expect = [
    "rings: rings_diffusion_in_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in tap at (0.000, 0.500) to (0.500, 7.500)",
    "rings: rings_diffusion_in_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in li, no li loop holds the devices inside the ring",
    "rings: rings_diffusion_in_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in met1, no met1 loop holds the devices inside the ring",
    "rings: rings_diffusion_in_gap: ring B (0.000, 0.000) to (12.000, 8.000): no licon joins tap to li on the left side (0.000, 0.500) to (0.500, 7.500)",
]

[[cut]]
layers = ["tap"]
box = [0, 0.5, 0.5, 7.5]

[[shape]]
layers = ["diff"]
boxes = [[0, 0.5, 0.5, 7.5]]

[[shape]]
layers = ["poly"]
boxes = [[-0.3, 1.2, 0.8, 1.6]]

[kit.sg13g2]
exit = 1
expect = [
    "rings: rings_diffusion_in_gap: ring B (0.000, 0.000) to (12.000, 8.000): tap loop holds the gate at (0.000, 1.200) to (0.500, 1.600), so the ring cannot be told from transistor diffusion",
]
absent = ["lies in no guard ring", "ok ("]
