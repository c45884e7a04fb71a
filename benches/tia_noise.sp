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

* ngspice's own inoise_total came out NaN on the extracted netlist at ff while the
* density was finite everywhere, so we integrate the density (trapezoid rule).
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let last = length(density) - 1
let step = (frequency[last] - frequency[0]) / last
let area = (mean(density) * length(density) - (density[0] + density[last]) / 2) * step
let irn_avg_pa = sqrt(area / 4.9e9) * 1e12
echo "irn_avg_pa = $&irn_avg_pa"

* Curve for the datasheet plots, written after the figure
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat inoise_spectrum
.endc
.end
