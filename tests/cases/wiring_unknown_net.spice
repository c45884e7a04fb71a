* Test case: a capacitor on a node of no TIA net
.subckt tia in out vdd vss
Cw0 in__label0xt0 out 1.5e-16
Cw1 vbias__label7xt0 vss 2e-16
.ends tia
