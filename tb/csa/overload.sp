channel recovery after 720 fC and 2.16 pC to within 1 % of full scale of its baseline

.param cdet=50p
.param qtest=360f

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the 1 ns test step starts at 100 ns, so its midpoint is at 100.5 ns
vtest test 0 dc 0 pulse(0 {qtest/1p} 100n 1n 1n 100u 200u)
ctest test in 1p
cload out 0 10p

* breakpoints every 2 ns over the rise and the peak, as in the pulse bench
vgrid grid 0 pulse(0 1 100n 2n 2n 2n 8n 20)

.control
set num_threads=1
set rndseed=1

* full scale, the peak at 360 fC above its baseline
alterparam qtest = 360f
reset
tran 2n 1u 0 200n
meas tran full_scale_baseline_v find v(out) at=100n
meas tran full_scale_peak_v max v(out) from=100.5n to=1u
let full_scale_v = full_scale_peak_v - full_scale_baseline_v
echo "full_scale_v = $&full_scale_v"
set full_scale = "$&full_scale_v"

* Each recovery is the last time the deviation crosses 1 % of full scale, on a scale in us from
* the injection. A record that ends outside that band prints no figure, so its row fails.
alterparam qtest = 720f
reset
tran 5n 50u 0 200n
meas tran baseline_720_v find v(out) at=100n
let deviation = abs(v(out) - baseline_720_v)
let limit_v = 0.01*$full_scale
let end_deviation_v = deviation[length(deviation) - 1]
if end_deviation_v < limit_v
  let time_us = 1e6*(time - 100.5n)
  setscale time_us
  meas tran t_recover_720_us when deviation=$&limit_v cross=last
else
  echo "OUT is still outside 1 % of full scale 50 us after 720 fC"
end

alterparam qtest = 2160f
reset
tran 5n 50u 0 200n
meas tran baseline_2160_v find v(out) at=100n
let deviation = abs(v(out) - baseline_2160_v)
let limit_v = 0.01*$full_scale
let end_deviation_v = deviation[length(deviation) - 1]
if end_deviation_v < limit_v
  let time_us = 1e6*(time - 100.5n)
  setscale time_us
  meas tran t_recover_us when deviation=$&limit_v cross=last
else
  echo "OUT is still outside 1 % of full scale 50 us after 2.16 pC"
end
.endc

.end
