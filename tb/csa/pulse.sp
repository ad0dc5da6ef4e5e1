channel pulse of 144 fC for the charge gain, peaking time and FW1%M, with OUT written for measure pulse

.param cdet=50p

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the 1 ns test step starts at 100 ns, so its midpoint is at 100.5 ns
vtest test 0 dc 0 pulse(0 0.144 100n 1n 1n 40u 80u)
ctest test in 1p
cload out 0 10p

* Breakpoints every 2 ns over the 160 ns after the injection hold the step at 2 ns at most over
* the rise and the peak, and every 5 ns over the next 1.24 us hold it at 5 ns over the tail's
* fall through 1 %. Against a run of 0.05 ns steps at tt, this puts the peak's time within
* 0.05 ns, once found by the derivative's zero, the height within 0.01 % and FW1%M within 1 ns;
* a 200 ns ceiling over the tail alone read FW1%M 39 ns short. The step then grows, and 20 us holds
* the tail of a pulse whose pole-zero is off.
vgrid grid 0 pulse(0 1 100n 2n 2n 2n 8n 20)
vtail tail 0 pulse(0 1 260n 5n 5n 5n 20n 62)

.control
set num_threads=1
set rndseed=1
tran 2n 20u 0 200n
write pulse.raw v(out)

meas tran baseline_v find v(out) at=100n
meas tran peak_v max v(out) from=100.5n to=20u
let gain_mv_fc = 1e3*(peak_v - baseline_v)/144
echo "gain_mv_fc = $&gain_mv_fc"

* peak time from the derivative's zero next to the highest sample
meas tran peak_sample_s max_at v(out) from=100.5n to=20u
let slope = deriv(v(out))
let search_s = peak_sample_s - 5n
meas tran peak_s when slope=0 fall=1 from=$&search_s
let tp_ns = 1e9*(peak_s - 100.5n)
echo "tp_ns = $&tp_ns"

* Measure the width on a scale in ns, so that a pulse that never falls back to 1 % fails this
* measure alone, which the bench's may_fail lists.
let level_v = baseline_v + 0.01*(peak_v - baseline_v)
let peak_ns = 1e9*peak_s
let time_ns = 1e9*time
setscale time_ns
meas tran fw1pm_ns trig v(out) val=$&level_v td=100.5 rise=1 targ v(out) val=$&level_v td=$&peak_ns fall=1
.endc

.end
