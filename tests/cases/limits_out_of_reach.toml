# Test case: a transimpedance row that no sizing reaches, at the typical corner alone
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 80

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 2.5
