# limits fixture with a broken corner line, written for the tests
[[corner]]
name = "tt"
process = "tt"
vdd 1.3
temp = 27
