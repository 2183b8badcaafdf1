# A crossing that takes the name of a corner of signoff/mdac4.limits.toml

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.3
temp = -40

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.3
temp = -40
