# The ring's tap loses its left side, next to which a second transistor sits.
# Its diffusion must not stand in for the missing tap.
cell = "rings_diffusion_beside_gap"
parts = ["ring", "matched_row"]
exit = 1
expect = [
    "rings: rings_diffusion_beside_gap: ring B (0.000, 0.000) to (12.000, 8.000): gap in tap at (0.000, 0.500) to (0.500, 7.500)",
    "rings: rings_diffusion_beside_gap: ring B (0.000, 0.000) to (12.000, 8.000): no licon joins tap to li on the left side (0.000, 0.500) to (0.500, 7.500)",
]
absent = ["gap in li", "gap in met1", "lies in no guard ring"]

[[cut]]
layers = ["tap"]
box = [0, 0.5, 0.5, 7.5]

[[shape]]
layers = ["diff"]
boxes = [[0.8, 5.5, 1.8, 7.2]]

[[shape]]
layers = ["poly"]
boxes = [[1.1, 5.3, 1.5, 7.4]]
