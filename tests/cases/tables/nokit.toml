# A corner whose process is no section of the model library

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.4
temp = 27
