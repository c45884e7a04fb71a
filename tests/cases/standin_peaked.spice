* Test case: stand-in for the TIA with a second-order response of Q = 1 at 2 GHz.
* 10 ohm at the input and a gain of 20 give 200 ohm (46.02 dBohm). The series
* 79.58 ohm and 6.333 nH into 0.97 pF plus the bench's 30 fF make the Q = 1 filter,
* which peaks by 1.249 dB and falls 3 dB at 2.544 GHz.
.subckt tia in out vdd vss
rin in vss 10
edrive drive vss in vss 20
rs drive mid 79.58
ls mid out 6.333n
cout out vss 0.97p
.ends tia
