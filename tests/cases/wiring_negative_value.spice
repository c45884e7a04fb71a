* Test case: a negative capacitor
.subckt tia in out vdd vss
Cw0 in__label0xt0 out 1.5e-16
Cw1 g3__label2xt0 vss -1a
.ends tia
