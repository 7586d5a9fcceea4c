# Float row in volts
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5
unit = "mV"
