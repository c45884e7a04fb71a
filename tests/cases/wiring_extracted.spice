* Test case: a small extraction with sums by hand
.subckt tia in out vdd vss
X0 out__label1xt0 in__label0xt0 vss vss sg13_lv_nmos w=1u l=0.13u
X1 out__label1xt1 g3__label2xt0 vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
Rw0 in in__label0xt0 12.5
Rw1 out__label1xt0 out__label1xt1 3.1
Cw0 in__label0xt0 out__label1xt0 1.5e-16
Cw1 out__label1xt1 in 0.25f
Cw2 in__label0xt0 in 2e-15
Cw3 g3__label2xt0 vss 1.2f
Cw4 vss g3__label2xn1
+ 300a
Cw5 vdd__label4xt0 n2__label5xt0 0
Cw6 n3__label3xt0 out 0.001p
.ends tia
