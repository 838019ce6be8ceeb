kind = "analog"
kit = "sky130"

[library]
cells = ["tia_post"]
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
name = "post_ac"
deck = "benches/post_ac.sp"

[[spec]]
name = "post_stage_bandwidth"
figure = "post_ac.bw_mhz"
min = 600
unit = "MHz"
cell = "tia_post"
about = "upper -3 dB frequency of the extracted post-amplifier from o1 to o2"
