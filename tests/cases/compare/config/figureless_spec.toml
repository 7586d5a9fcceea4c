# A spec row without its figure
name = "lull"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "ripple"
max = 100.0
unit = "mV"
at = {iload = "350u"}
