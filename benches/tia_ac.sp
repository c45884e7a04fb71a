* TIA transimpedance, bandwidth, peaking and input impedance
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f

.control
set num_threads=1

* The sweep starts at 1 MHz, so the peaking of a flat or falling response is 0.
ac dec 200 1meg 200g
let zt = vdb(out)
let zt_dbohm = zt[0]
let zin_ohm = mag(v(in))[0]
let peaking_db = vecmax(zt) - zt_dbohm
let at_peak = zt ge vecmax(zt)
let peak_ghz = vecmax(at_peak * real(frequency)) / 1e9

let target = zt_dbohm - 3
meas ac bw_hz when vdb(out)=$&target fall=1
let bw_ghz = bw_hz / 1e9

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "peak_ghz = $&peak_ghz"
echo "zin_ohm = $&zin_ohm"

* Curves for the datasheet plots, written after the figures
set wr_singlescale
set wr_vecnames
let zin_mag = mag(v(in))
wrdata ac_curves.dat zt zin_mag
.endc
.end
