# Ripple at two corners and both loads, efficiency with the load drawn
name = "lull"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_125c"
process = "ss"
vdd = 3.0
temp = 125

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
at = {iload = ["350u", "-350u"]}

[[spec]]
name = "efficiency"
figure = "midlevel.eff_pct"
min = 60.0
unit = "%"
at = {iload = "350u"}
