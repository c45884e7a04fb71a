# Test case: a process that the kit does not have
[[corner]]
name = "tt"
process = "xx"
vdd = 1.2
temp = 27
