# Float row with a limit of 1 ps
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 0.001
unit = "ns"
