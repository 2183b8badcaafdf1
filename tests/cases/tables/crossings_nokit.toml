# A crossing whose process is no section of the model library

[[corner]]
name = "sf_cold"
process = "nokit"
vdd = 1.3
temp = -40
