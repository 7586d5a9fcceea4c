# Float row of the second generation's budget
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 2.6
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
