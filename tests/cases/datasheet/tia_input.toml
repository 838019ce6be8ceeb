kind = "analog"
kit = "sky130"

[library]
cells = ["tia_input"]
schematic = "spice/{cell}.sp"
layout = "build/layout/{cell}.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "input_ac"
deck = "benches/input_ac.sp"

[[spec]]
name = "input_stage_bandwidth"
figure = "input_ac.bw_mhz"
min = 600
unit = "MHz"
cell = "tia_input"
about = "upper -3 dB frequency of the extracted input stage with the photodiode model at its inputs and tia_post as its load"
