kind = "analog"

[[corner]]
name = "cold"
process = "ss"
vdd = 2.9
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 3.7
temp = 110
res = "low"

[[spec]]
name = "association_match"
figure = "assoc.match_pct"
max = 4
unit = "%"
