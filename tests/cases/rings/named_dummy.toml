# The dummies' rail S is an inner net of a block, named on the text purpose
# without a pin, as blocks name their inner nets.
cell = "rings_named_dummy"
parts = ["ring", "matched_row"]
names = ["S"]
exit = 0
expect = ["rings: rings_named_dummy: ok (1 rings, 1 matched rows)"]
