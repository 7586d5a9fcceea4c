# A limits file without corners

kit = "sky130"

[[spec]]
name = "float_time"
