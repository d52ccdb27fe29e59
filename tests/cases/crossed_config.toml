include = "signoff/lucor.limits.toml"

[library]
cells = ["la_first", "bias_gen"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "la_dc"
deck = "benches/la_dc.sp"

[[bench]]
name = "bias_dc"
deck = "benches/bias_dc.sp"

[[bench]]
name = "lane_long"
command = "python3 -m lucor.lane long"

[[spec]]
name = "bias_start"
figure = "bias_dc.start_core_ua"
min = 10
unit = "uA"
at = {temp = [-40, 125], vdd = [1.71, 1.89]}
