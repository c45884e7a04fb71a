* Test case: a value that is no number
.subckt tia in out vdd vss
Cw0 in__label0xt0 out 1.5.2e-16
.ends tia
