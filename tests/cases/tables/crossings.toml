# Crossings of the look-up tests, beside the corners of limits.toml. Their
# tables are written by the tests from the hand table.

[[corner]]
name = "hand_crossing"
process = "tt"
vdd = 1.3
temp = -40

[[corner]]
name = "bare_crossing"
process = "tt"
vdd = 1.3
temp = -40
