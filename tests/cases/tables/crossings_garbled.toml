# The second crossing has a line without '='

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.3
temp = -40

[[corner]]
name = "fs_cold"
process "fs"
vdd = 1.3
temp = -40
