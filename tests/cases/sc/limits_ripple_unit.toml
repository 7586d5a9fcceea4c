# Ripple row in a unit of time
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5
unit = "ns"

[[spec]]
name = "mid_level"
figure = "midlevel.mid_dev_pct"
max = 50.0
unit = "%"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "ns"
