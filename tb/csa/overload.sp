channel recovery after 720 fC and 2.16 pC to within 1 % of full scale of its baseline

.param cdet=50p
* scale of the paced steps and the step ceiling, 0.1 in make bench-steps
.param step_scale=1
.csparam step_scale={step_scale}

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the control block sets the height of the 1 ns test step at 100 ns for each charge
vtest test 0 dc 0 pulse(0 0 100n 1n 1n 100u 200u)
ctest test in 1p
cload out 0 10p

* Pace the step as in the pulse bench, near 1.3 ns over the rise and the peak and near 100 ns
* through the recovery, up to 10.24 us, past the 10 us of the recovery row. In copies of this deck
* with the fast pacer alone, at tt on 50 pF, the trapezoidal rule rang through the recovery and
* put it at 5.38 us after 2.16 pC with a 1 us ceiling and at 5.22 us with a 200 ns ceiling, against
* 5.19 us at ten times finer steps, on the cell of 1002 devices before this one. Against
* step_scale 0.1 in make bench-steps at tt on 50 pF, on the four-stage cell of make csa with 434 kit devices,
* the deck holds each recovery within 0.05 us and full scale within 0.01 %.
*   figure              1 and 0.1
*   full_scale_v        1.74619   1.74617
*   t_recover_720_us    0.566     0.575
*   t_recover_us        5.490     5.490
.func pace(start, stop, frequency, phase) {time > start && time < stop ? cos(phase) - cos(2*pi*frequency/step_scale*(time - start) + phase) : 0}
bfast_1 fast_1 0 v = pace(100n, 240n, 250meg, 0)
bfast_2 fast_2 0 v = pace(100n, 240n, 250meg, 2*pi/3)
bfast_3 fast_3 0 v = pace(100n, 240n, 250meg, 4*pi/3)
cfast_1 fast_1 0 1f
cfast_2 fast_2 0 1f
cfast_3 fast_3 0 1f
brecovery_1 recovery_1 0 v = pace(240n, 10.24u, 3meg, 0)
brecovery_2 recovery_2 0 v = pace(240n, 10.24u, 3meg, 2*pi/3)
brecovery_3 recovery_3 0 v = pace(240n, 10.24u, 3meg, 4*pi/3)
crecovery_1 recovery_1 0 1f
crecovery_2 recovery_2 0 1f
crecovery_3 recovery_3 0 1f

.control
set num_threads=1
set rndseed=1
let step_ceiling = 1u*step_scale

* full scale, the peak at 360 fC above its baseline
alter @vtest[pulse] = [ 0 0.36 100n 1n 1n 100u 200u ]
tran 2n 1u 0 $&step_ceiling
meas tran full_scale_baseline_v find v(out) at=100n
meas tran full_scale_peak_v max v(out) from=100.5n to=1u
let full_scale_v = full_scale_peak_v - full_scale_baseline_v
echo "full_scale_v = $&full_scale_v"
set full_scale = "$&full_scale_v"

* Each recovery is the last time the deviation crosses 1 % of full scale, on a scale in us from
* the injection. A record that ends outside that band prints no figure, so its row fails.
alter @vtest[pulse] = [ 0 0.72 100n 1n 1n 100u 200u ]
tran 5n 50u 0 $&step_ceiling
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

alter @vtest[pulse] = [ 0 2.16 100n 1n 1n 100u 200u ]
tran 5n 50u 0 $&step_ceiling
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
