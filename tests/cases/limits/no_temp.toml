# limits fixture with a corner that lacks its temperature, written for the tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.3
