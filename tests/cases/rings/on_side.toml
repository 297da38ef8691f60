# A transistor lies on the ring's right side. On SKY130 the tap is a layer of
# its own, and the gate lies outside the hole. On SG13G2 its diffusion merges
# with the tap, and the gate takes in all the poly over Activ.
cell = "rings_on_side"
parts = ["ring", "matched_row"]
exit = 1
expect = ["rings: rings_on_side: device at (11.500, 3.000) to (11.800, 5.000) lies in no guard ring"]
absent = ["gap", "joins"]

[[shape]]
layers = ["diff"]
boxes = [[11.2, 3, 12, 5]]

[[shape]]
layers = ["poly"]
boxes = [[11.5, 2.8, 11.8, 5.2]]

[kit.sg13g2]
exit = 1
expect = ["rings: rings_on_side: ring B (0.000, 0.000) to (12.000, 8.000): tap loop holds the gate at (11.500, 2.800) to (11.800, 5.200), so the ring cannot be told from transistor diffusion"]
absent = ["gap", "joins"]
