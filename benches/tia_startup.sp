* TIA start-up: output after a 10 ns supply ramp from zero, against the operating point
vramp ramp 0 pwl(0 0 10n {vdd})
vdd vdd 0 {vdd}

* ramped instance
xdut in out ramp 0 tia
cpd in 0 200f
cload out 0 30f

* reference instance on a steady supply
xref in_ref out_ref vdd 0 tia
cpd_ref in_ref 0 200f
cload_ref out_ref 0 30f

.control
set num_threads=1
tran 10p 200n 0 100p
let last = length(time) - 1
let err_mv = abs(v(out)[last] - v(out_ref)[last]) * 1e3
echo "err_mv = $&err_mv"
.endc
.end
