# The bus under the capacitor's plate loses its label.
cell = "rings_island_capacitor_floating"
parts = ["island", "matched_row", "capacitor"]
drop_labels = ["VSS"]
exit = 1
expect = ["rings: rings_island_capacitor_floating: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island has its lower plate on no labelled net, not VSS"]
