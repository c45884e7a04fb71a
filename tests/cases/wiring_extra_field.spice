* Test case: a capacitor with a multiplier that would be dropped
.subckt tia in out vdd vss
Cw0 in__label0xt0 out 1.5e-16 m=2
.ends tia
