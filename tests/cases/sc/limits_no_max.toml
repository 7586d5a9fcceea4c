# mid_level row without a maximum
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5
unit = "ns"

[[spec]]
name = "mid_level"
figure = "midlevel.mid_dev_pct"
unit = "%"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
