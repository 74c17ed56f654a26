# Corners for the retime_cfix tests
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "no_temp"
process = "ss"
vdd = 3.0

[[corner]]
name = "word_vdd"
process = "ff"
vdd = "high"
temp = 125

[[corner]]
name = "no_supply"
process = "tt"
vdd = 0
temp = 27
