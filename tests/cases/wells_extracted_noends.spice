* Test case: the stand-in for the extracted TIA without its .ends line
.subckt tia in out vdd vss
R1 in out 1k
R2 s3__1 vdd 100
R3 s3__1 s3 1
C1 out vss 1f
