# A corner without its name
name = "lull"

[[corner]]
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
at = {iload = "350u"}
