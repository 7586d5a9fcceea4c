# Float row of the second generation's budget
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 2.6
unit = "ns"
