* Chain transimpedance, bandwidth and peaking, with the CTLE's input capacitance and boost
vdd_tia vdd_tia 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}
iin 0 in dc 0 ac 1
xtia in mid vdd_tia 0 tia
cpd in 0 200f
vsense mid ctle_in 0
xdut ctle_in out vdd_ctle 0 ctle
cload out 0 30f

.control
set num_threads=1

* The sweep starts at 1 MHz, so the peaking of a flat or falling response is 0.
ac dec 200 1meg 200g
let zt = vdb(out)
let zt_dbohm = zt[0]
let peaking_db = vecmax(zt) - zt_dbohm
let at_peak = zt ge vecmax(zt)
let peak_ghz = vecmax(at_peak * real(frequency)) / 1e9

let target = zt_dbohm - 3
meas ac bw_hz when vdb(out)=$&target fall=1
let bw_ghz = bw_hz / 1e9

* The CTLE's input capacitance from the current through vsense, and its own
* gain from ctle_in to out
let admittance = i(vsense) / v(ctle_in)
let capacitance = imag(admittance) / (2 * pi * real(frequency))
meas ac cin_f find capacitance at=5e9
let cin_ff = cin_f * 1e15
let gain = vdb(out) - vdb(ctle_in)
meas ac gain_5g find gain at=5e9
let boost_db = gain_5g - gain[0]

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "peak_ghz = $&peak_ghz"
echo "cin_ff = $&cin_ff"
echo "boost_db = $&boost_db"
.endc
.end
