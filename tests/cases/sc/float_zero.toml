# Float row with a zero limit
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 0
unit = "ns"
