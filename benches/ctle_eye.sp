* Chain eye: unipolar PRBS7 at 10 Gb/s, 20 ps edges, 10 uA peak to peak
.include tia_eye_bits.inc
vdd_tia vdd_tia 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}

* The photocurrent swings from 0 to 10 uA, so its mean flows as DC.
b10 0 in10 i = 10u * v(bits)
xtia in10 mid10 vdd_tia 0 tia
cpd10 in10 0 200f
xdut mid10 out10 vdd_ctle 0 ctle
cload10 out10 0 30f

.control
set num_threads=1
tran 5p 18n
wrdata eye.txt v(out10)
.endc
.end
