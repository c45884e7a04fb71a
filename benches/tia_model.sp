* TIA hand-over model against the extracted netlist
.include models/tia_params.spice

vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f

vdd_model vdd_model 0 {vdd}
iin_model 0 in_model dc 0 ac 1
nmodel in_model out_model vdd_model 0 tia_fit
cpd_model in_model 0 200f
cload_model out_model 0 30f

.control
set num_threads=1

ac dec 200 1meg 200g
let zt_netlist = real(v(out))[0]
let zt_model = real(v(out_model))[0]
let target_netlist = vdb(out)[0] - 3
let target_model = vdb(out_model)[0] - 3
meas ac bw_netlist when vdb(out)=$&target_netlist fall=1
meas ac bw_model when vdb(out_model)=$&target_model fall=1
let zt_error = 100 * abs(zt_model - zt_netlist) / abs(zt_netlist)
let bw_error = 100 * abs(bw_model - bw_netlist) / bw_netlist
let same_sign = zt_netlist * zt_model gt 0
set zt_error = "$&zt_error"
set bw_error = "$&bw_error"
set same_sign = "$&same_sign"
echo "zt at 1 MHz: netlist $&zt_netlist ohm, model $&zt_model ohm"
echo "bw: netlist $&bw_netlist Hz, model $&bw_model Hz"

* The figures are printed only where the DC levels agree within 20 mV and
* the transimpedance has the netlist's sign, so a disagreeing model fails the rows.
op
let in_off = abs(v(in_model) - v(in))
let out_off = abs(v(out_model) - v(out))
echo "in: netlist $&v(in) V, model $&v(in_model) V"
echo "out: netlist $&v(out) V, model $&v(out_model) V"
let agree = (in_off le 0.02) * (out_off le 0.02) * $same_sign
if agree
  echo "zt_err_pct = $zt_error"
  echo "bw_err_pct = $bw_error"
else
  echo "the model disagrees with the netlist in DC level or in the sign of the transimpedance"
end
.endc
.end
