# Limits far above any design of the tests, for checks that must not stop at them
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
max = 1000.0
unit = "mV"
