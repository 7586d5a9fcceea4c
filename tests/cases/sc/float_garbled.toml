# Float row whose limit carries its unit
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5 ns
unit = "ns"
