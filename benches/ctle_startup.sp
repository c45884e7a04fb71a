* Chain start-up: the CTLE's output after a 10 ns ramp of both supplies, against the operating point
* The CTLE's gate is coupled through CC and biased through RG1 and RG2, which
* settle with a time constant of 2.05 us at ss_cold, the slowest corner. The
* output is judged at judge, about fifteen of those time constants after the ramp.
.csparam judge=30e-6
.csparam supply={vdd}
vramp ramp 0 pwl(0 0 10n {vdd})
vdd vdd 0 {vdd}

* ramped chain
xtia in mid ramp 0 tia
cpd in 0 200f
xdut mid out ramp 0 ctle
cload out 0 30f

* reference chain on a steady supply
* The TIA's loop has a second DC state, so the reference starts in_ref near
* its normal V(in), as the TIA's own start-up bench does.
xtia_ref in_ref mid_ref vdd 0 tia
cpd_ref in_ref 0 200f
xref mid_ref out_ref vdd 0 ctle
cload_ref out_ref 0 30f
.nodeset v(in_ref)=0.42

.control
set num_threads=1
set strict_errorhandling
tran 1n $&judge 0 20n
let last = length(time) - 1
let err_mv = abs(v(out)[last] - v(out_ref)[last]) * 1e3
echo "err_mv = $&err_mv"

* CC hides the TIA's DC state from the CTLE's output, so the TIA's own output
* is printed too. The TIA's start-up row judges its second state.
let err_tia_mv = abs(v(mid)[last] - v(mid_ref)[last]) * 1e3
echo "err_tia_mv = $&err_tia_mv"
.endc
.end
