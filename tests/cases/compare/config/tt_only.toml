# The ripple row narrowed to the typical corner
include = "config/none.toml"
name = "lull"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
max = 100.0
unit = "mV"
corners = ["tt_3v3_27c"]
at = {iload = ["350u", "-350u"]}
