channel pulse of 144 fC for the charge gain, peaking time and FW1%M, with OUT written for measure pulse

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
* the 1 ns test step starts at 100 ns, so its midpoint is at 100.5 ns
vtest test 0 dc 0 pulse(0 0.144 100n 1n 1n 40u 80u)
ctest test in 1p
cload out 0 10p

* Pace the step with three sines 120 degrees apart on 1 fF each, whose truncation error holds it
* near 1.3 ns over the rise and the peak and near 7 ns over the fall through 1 %. ngspice takes a
* backward-Euler step after every breakpoint and about four more points to regrow, so a grid of
* breakpoints costs more points and moves the height. Each window opens after the test step's
* breakpoint, where the step is already below its period, and holds whole periods, so that it
* closes at zero. The fast window closes 15 ns after the latest peak that the specification allows.
* Against step_scale 0.1 in make bench-steps, on the four-stage cell of make csa with 434 kit devices, the deck holds the
* gain within 0.01 %, tp within 0.05 ns, a tenth of tp's 0.46 ns margin at ff on 20 pF, and FW1%M
* within 1 ns. tp_rust_err_pct and gain_rust_err_pct stayed under 0.012 %.
*   figure        tt, 50 pF, 1 and 0.1    ff, 20 pF, 1 and 0.1
*   gain_mv_fc    4.87929   4.87920       5.65964   5.65947
*   tp_ns         98.872    98.864        75.507    75.498
*   fw1pm_ns      501.29    501.36        365.66    365.82
.func pace(start, stop, frequency, phase) {time > start && time < stop ? cos(phase) - cos(2*pi*frequency/step_scale*(time - start) + phase) : 0}
bfast_1 fast_1 0 v = pace(100n, 240n, 250meg, 0)
bfast_2 fast_2 0 v = pace(100n, 240n, 250meg, 2*pi/3)
bfast_3 fast_3 0 v = pace(100n, 240n, 250meg, 4*pi/3)
cfast_1 fast_1 0 1f
cfast_2 fast_2 0 1f
cfast_3 fast_3 0 1f
btail_1 tail_1 0 v = pace(240n, 1.04u, 50meg, 0)
btail_2 tail_2 0 v = pace(240n, 1.04u, 50meg, 2*pi/3)
btail_3 tail_3 0 v = pace(240n, 1.04u, 50meg, 4*pi/3)
ctail_1 tail_1 0 1f
ctail_2 tail_2 0 1f
ctail_3 tail_3 0 1f

.control
set num_threads=1
set rndseed=1
* The step grows to the ceiling after the pacers, and 20 us holds the tail of a pulse whose
* pole-zero is off.
let step_ceiling = 1u*step_scale
tran 1n 20u 0 $&step_ceiling
write pulse.raw v(out)

meas tran baseline_v find v(out) at=100n
meas tran peak_v max v(out) from=100.5n to=20u
let gain_mv_fc = 1e3*(peak_v - baseline_v)/144
echo "gain_mv_fc = $&gain_mv_fc"

* Find the peak time from the derivative's zero next to the highest sample. The search starts
* 20 ns before that sample, about three of the tail's steps, so that a peak past the fast window, as with
* the shaper's resistors doubled, still finds its zero.
meas tran peak_sample_s max_at v(out) from=100.5n to=20u
let slope = deriv(v(out))
let search_s = peak_sample_s - 20n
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
