cell = "rings_segment"
parts = ["ring", "matched_row"]
exit = 1
expect = [
    "rings: rings_segment: ring B (0.000, 0.000) to (12.000, 8.000): gap in tap at (0.500, 7.500) to (11.500, 8.000)",
    "rings: rings_segment: ring B (0.000, 0.000) to (12.000, 8.000): gap in li at (0.500, 7.500) to (11.500, 8.000)",
    "rings: rings_segment: ring B (0.000, 0.000) to (12.000, 8.000): gap in met1 at (0.500, 7.500) to (11.500, 8.000)",
    "rings: rings_segment: ring B (0.000, 0.000) to (12.000, 8.000): no licon joins tap to li on the top side (0.500, 7.500) to (11.500, 8.000)",
    "rings: rings_segment: ring B (0.000, 0.000) to (12.000, 8.000): no mcon joins li to met1 on the top side (0.500, 7.500) to (11.500, 8.000)",
]

[[cut]]
layers = ["tap", "li", "met1", "licon", "mcon"]
box = [0.5, 7.5, 11.5, 8]
