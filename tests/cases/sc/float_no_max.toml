# Float row with a lower bound only
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
min = 0.5
unit = "ns"
