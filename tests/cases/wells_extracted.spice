* Test case: a stand-in for the extracted TIA, with s3 in two pieces as Magic names them
.subckt tia in out vdd vss
R1 in out 1k
R2 s3__1 vdd 100
R3 s3__1 s3 1
C1 out vss 1f
.ends
