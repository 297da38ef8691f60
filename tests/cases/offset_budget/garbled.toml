kit = "sky130"
corner = "tt"

[offset
predicted_mv = 1.3176
