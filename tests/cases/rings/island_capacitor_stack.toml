# The via2 role of the stack under the capacitor goes, which leaves the lower
# plate off the VSS bus.
cell = "rings_island_capacitor_stack"
parts = ["island", "matched_row", "capacitor"]
exit = 1
expect = ["rings: rings_island_capacitor_stack: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island has its lower plate on no labelled net, not VSS"]

[[cut]]
layers = ["via2"]
box = [11.6, -2.9, 12.4, -2.1]
