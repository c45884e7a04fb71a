* Bench of the datasheet tests: only its capacitors are read
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f
.end
