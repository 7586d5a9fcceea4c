# Corner blocks for the kit generator's reader

kit = "sky130"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = 125
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "low"
