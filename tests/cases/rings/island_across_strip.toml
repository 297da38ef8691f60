# A transistor lies across the lower strip. Where tap and diffusion share a
# layer its diffusion merges with the strip, and the check cannot tell the
# strip from the diffusion.
cell = "rings_island_across_strip"
parts = ["island", "matched_row"]
exit = 1
expect = ["rings: rings_island_across_strip: device at (12.500, 7.000) to (13.000, 8.500) lies across the strip between holes 1 and 2 of ring B (0.000, 0.000) to (24.000, 23.000)"]
absent = ["gap", "joins", "lies in no guard ring"]

[[shape]]
layers = ["diff"]
boxes = [[12, 7, 13.5, 8.5]]

[[shape]]
layers = ["poly"]
boxes = [[12.5, 6.8, 13, 8.7]]

[kit.sg13g2]
exit = 1
expect = [
    "rings: rings_island_across_strip: ring B (0.000, 0.000) to (24.000, 23.000): tap loop holds the gate at (12.500, 7.000) to (13.000, 8.500), so the ring cannot be told from transistor diffusion",
]
absent = ["gap", "joins", "lies in no guard ring"]
