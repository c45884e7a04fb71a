# Test case: an unquoted word for the temperature
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = warm
