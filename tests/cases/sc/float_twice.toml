# Float row written twice
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 3.5
unit = "ns"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 2.6
unit = "ns"
