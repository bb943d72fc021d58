# limits fixture with a process the kit does not have, written for the tests
[[corner]]
name = "hot"
process = "xx"
vdd = 1.3
temp = 125
