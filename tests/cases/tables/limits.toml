# Corners of the look-up tests. Each names a folder of tables beside this
# file, and 'missing' has none.

[[corner]]
name = "hand"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "garbled"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "missing"
process = "tt"
vdd = 1.4
temp = 27
