# Three corners of signoff/mdac4.limits.toml and sf_cold, which it does not
# have, for showing that a new corner needs no code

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
