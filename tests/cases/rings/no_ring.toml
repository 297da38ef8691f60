cell = "rings_no_ring"
parts = ["matched_row"]
exit = 1
match = ['rings: \S+/rings_no_ring\.gds: cell rings_no_ring has no shapes on the ring layer tap \(65/44\)']
