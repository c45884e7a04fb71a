* Fitted by hand
* Regenerate it with `make fit-model`, not by hand.
.model tia_fit tia_va
+ vin0=0.433747
+ vout0=0.681049
+ rin=50.4712
+ cin=8.86482e-14
+ zt0=224.221
+ f0=4.73367e+09
+ q=1.07726
+ fz=1.11506e+10
+ rout=376.562
+ idd=0.00178401
