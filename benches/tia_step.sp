* TIA step response: 10 to 90 % rise time and overshoot for a 50 uA input step
vdd vdd 0 {vdd}
iin 0 in pwl(0 0 1n 0 1.001n 50u)
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f

.control
set num_threads=1
tran 1p 5n 0 1p

* The output is normalised to the swing from just before the step to the
* mean of the last nanosecond, so either sense of the transimpedance works.
meas tran v_before find v(out) at=0.99n
meas tran v_after avg v(out) from=4n to=5n
let swing = v_after - v_before
let rel = (v(out) - v_before) / swing
meas tran t10 when rel=0.1 rise=1
meas tran t90 when rel=0.9 rise=1
let rise_ps = (t90 - t10) * 1e12
let overshoot_pct = (vecmax(rel) - 1) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let swing_mv = swing * 1e3

echo "rise_ps = $&rise_ps"
echo "overshoot_pct = $&overshoot_pct"
echo "swing_mv = $&swing_mv"

* Curve for the datasheet plots, written after the figures
set wr_singlescale
set wr_vecnames
let out_mv = v(out) * 1e3
wrdata step_curve.dat out_mv
.endc
.end
