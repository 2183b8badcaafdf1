# Two corners for the sizer's own tests, in the form of the limits file
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.3
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "settling"
max = 0.1
