# A configuration without a row of the figures lull::sc predicts
name = "lull"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "startup"
figure = "startup.t95_us"
max = 50.0
unit = "us"
at = {iload = "350u"}
