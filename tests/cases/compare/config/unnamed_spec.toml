# A spec row without its name
name = "lull"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
at = {iload = "350u"}
