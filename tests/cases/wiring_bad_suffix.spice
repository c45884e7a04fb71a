* Test case: a value with a suffix that SPICE has but wiring never needs
.subckt tia in out vdd vss
Cw0 in__label0xt0 out 1.5meg
.ends tia
