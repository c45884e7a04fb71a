* Test case: stand-in for the TIA with a flat response. 100 ohm at the input and a
* gain of 2 give 200 ohm (46.02 dBohm), and the input pole of 100 ohm with the
* bench's 200 fF lies at 7.958 GHz.
.subckt tia in out vdd vss
rin in vss 100
eout out vss in vss 2
.ends tia
