cell = "rings_no_ring"
parts = ["matched_row"]
exit = 1
match = ['rings: \S+/rings_no_ring\.gds: cell rings_no_ring has no shapes on the ring layer tap \(65/44\)']

# Activ holds the row's diffusion, so the ring layer is not empty on this kit.
[kit.sg13g2]
exit = 1
match = ['rings: \S+/rings_no_ring\.gds: cell rings_no_ring has no shapes on the ring layer tap \(1/0\) apart from transistor diffusion']
