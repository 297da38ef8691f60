# The bus under the capacitor's plate is OUT, not VSS.
cell = "rings_island_capacitor_net"
parts = ["island", "matched_row", "capacitor"]
drop_labels = ["VSS"]
exit = 1
expect = ["rings: rings_island_capacitor_net: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island has its lower plate on OUT, not VSS"]

[[label]]
layer = "met1"
text = "OUT"
at = [6, -2.5]
