# Float row with a limit of 1 ps
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 0.001
unit = "ns"

[[spec]]
name = "mid_level"
figure = "midlevel.mid_dev_pct"
max = 5.0
unit = "%"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
