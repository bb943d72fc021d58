# limits fixture, written for the tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.3
temp = -40
res = "high"

[[spec]]
name = "vout"
min = 1.17
