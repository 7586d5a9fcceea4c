# Float and ripple rows without the mid_level row
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5
unit = "ns"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
