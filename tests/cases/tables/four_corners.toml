# The three corners of signoff/mdac4.limits.toml and a fourth, for timing
# 'sizer tables' and for showing that a new corner needs no code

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

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.5
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.3
temp = -40
