* Chain input-referred noise current from 0.1 to 5 GHz
vdd_tia vdd_tia 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}
iin 0 in dc 0 ac 1
xtia in mid vdd_tia 0 tia
cpd in 0 200f
xdut mid out vdd_ctle 0 ctle
cload out 0 30f

.control
set num_threads=1
noise v(out) iin lin 491 0.1g 5g

* The density is integrated here (trapezoid rule), as in the TIA's bench.
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let last = length(density) - 1
let step = (frequency[last] - frequency[0]) / last
let area = (mean(density) * length(density) - (density[0] + density[last]) / 2) * step
let irn_avg_pa = sqrt(area / 4.9e9) * 1e12
echo "irn_avg_pa = $&irn_avg_pa"
.endc
.end
