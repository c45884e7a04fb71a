# Two binding rows for the crossing tests, one of each bound
[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 46

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 2.5
