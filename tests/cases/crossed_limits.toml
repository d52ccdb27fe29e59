kind = "models"
kit = "sky130"

[models]
no_liberty = "judged by its own benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "correction_range"
figure = "la_dc.correction_range_mv"
min = 40
unit = "mV"

[[spec]]
name = "prbs_typical"
figure = "lane_long.errors"
max = 0
corners = ["tt"]
reason = "typical corner alone"
