kind = "analog"
kit = "sky130"

[library]
cells = ["offset_loop"]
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
name = "loop_stab"
deck = "benches/loop_stab.sp"

[[spec]]
name = "loop_phase_margin"
figure = "loop_stab.phase_deg"
min = 60
unit = "deg"
cell = "offset_loop"
about = "phase margin of the offset loop around the chain with the extracted loop"
