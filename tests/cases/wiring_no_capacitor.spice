* Test case: devices and resistors but no capacitor
.subckt tia in out vdd vss
X0 out__label1xt0 in__label0xt0 vss vss sg13_lv_nmos w=1u l=0.13u
Rw0 in in__label0xt0 12.5
.ends tia
