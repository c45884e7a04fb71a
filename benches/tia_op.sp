* TIA operating point at 1.2 V with no photocurrent
vdd vdd 0 {vdd}
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
let v_in = v(in)
let v_out = v(out)
let v_n2 = v(xdut.n2)
let v_n3 = v(xdut.n3)
let v_g3 = v(xdut.g3)
echo "idd_ma = $&idd_ma"
echo "v_in = $&v_in"
echo "v_out = $&v_out"
echo "v_n2 = $&v_n2"
echo "v_n3 = $&v_n3"
echo "v_g3 = $&v_g3"
.endc
.end
