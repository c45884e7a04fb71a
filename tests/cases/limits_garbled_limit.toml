# Test case: a spec row whose limit is a word
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = "high"
