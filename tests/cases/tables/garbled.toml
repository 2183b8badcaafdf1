# The second corner has a line without '='

[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd 1.3
temp = 85
