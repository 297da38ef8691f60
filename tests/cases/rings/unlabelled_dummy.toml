# The dummies' rail S loses its port label.
cell = "rings_unlabelled_dummy"
parts = ["ring", "matched_row"]
drop_labels = ["S"]
exit = 1
match = [
    'rings: rings_unlabelled_dummy: row at y 3\.000 to 5\.000: left end gate at \(2\.750, 4\.000\) is a dummy tied to \$\d+, which carries no port label',
    'rings: rings_unlabelled_dummy: row at y 3\.000 to 5\.000: right end gate at \(7\.750, 4\.000\) is a dummy tied to \$\d+, which carries no port label',
]
absent = ["gap"]
