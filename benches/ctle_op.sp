* Chain operating point at 1.2 V with no photocurrent: the CTLE's own supply current and its DC levels
vdd_tia vdd_tia 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}
xtia in mid vdd_tia 0 tia
cpd in 0 200f
xdut mid out vdd_ctle 0 ctle
cload out 0 30f

.control
set num_threads=1
op
let idd_ma = -i(vdd_ctle) * 1e3
let v_in = v(mid)
let v_out = v(out)
let v_g = v(xdut.g)
let v_s = v(xdut.s)
let v_bias = v(xdut.bias)
echo "idd_ma = $&idd_ma"
echo "v_in = $&v_in"
echo "v_out = $&v_out"
echo "v_g = $&v_g"
echo "v_s = $&v_s"
echo "v_bias = $&v_bias"
.endc
.end
