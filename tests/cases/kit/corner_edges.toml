# Corner blocks for the kit generator's reader

kit = "sky130"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_125c"
process = "fs"
vdd = 1e-3
temp = -273
res = "nominal"
cap = "high"
