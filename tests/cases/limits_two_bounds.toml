# Test case: a spec row with both a least and a greatest value
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 46
max = 60
