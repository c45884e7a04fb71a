* TIA input-referred noise current from 0.1 to 5 GHz
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f

.control
set num_threads=1

* A linear sweep ends exactly at 5 GHz, where a decade sweep would stop short of it.
noise v(out) iin lin 491 0.1g 5g
setplot noise2
let irn_avg_pa = inoise_total / sqrt(4.9e9) * 1e12
echo "irn_avg_pa = $&irn_avg_pa"
.endc
.end
