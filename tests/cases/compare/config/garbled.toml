# A row whose settings span two lines
name = "lull"

[[spec]]
name = "ripple"
figure = "midlevel.ripple_mv"
at = {iload = ["350u",
               "-350u"]}
