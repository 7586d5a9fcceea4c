# Float row longer than a quarter period
name = "lull"

[[spec]]
name = "float_time"
figure = "midlevel.float_ns"
max = 30
unit = "ns"
