# The left side goes on every layer, the side with a single contact.
cell = "rings_left_side"
parts = ["ring", "matched_row"]
exit = 1
expect = [
    "rings: rings_left_side: ring B (0.000, 0.000) to (12.000, 8.000): gap in tap at (0.000, 0.500) to (0.500, 7.500)",
    "rings: rings_left_side: ring B (0.000, 0.000) to (12.000, 8.000): gap in li at (0.000, 0.500) to (0.500, 7.500)",
    "rings: rings_left_side: ring B (0.000, 0.000) to (12.000, 8.000): gap in met1 at (0.000, 0.500) to (0.500, 7.500)",
]

[[cut]]
layers = ["tap", "li", "met1", "licon", "mcon"]
box = [0, 0.5, 0.5, 7.5]
