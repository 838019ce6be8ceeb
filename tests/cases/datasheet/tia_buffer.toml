kind = "analog"
kit = "sky130"

[library]
cells = ["tia_buffer"]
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
name = "buffer_ac"
deck = "benches/buffer_ac.sp"

[[spec]]
name = "buffer_stage_bandwidth"
figure = "buffer_ac.bw_mhz"
min = 600
unit = "MHz"
cell = "tia_buffer"
about = "upper -3 dB frequency of the extracted buffer from o2 to the line"
