analytic CR-RC pulses for the measure tests

* A 144 fC test step from 100 ns to 101 ns, midpoint 100.5 ns, gives 0.6768 V at 4.7 mV/fC on a
* 0.6 V baseline. Each B source draws h x e^(1 - x), x = (t - start)/tau, from its start on.
.param tau = 100n
.param t0 = 100.5n
.param height = 0.6768
.func x(start) {max(time - start, 0)/tau}
.func crrc(h, start) {h*x(start)*exp(1 - x(start))}

bout out 0 v = 0.6 + crrc(height, t0)
bnegative out_negative 0 v = 0.6 - crrc(0.3, t0)
* a pedestal of 3 % of the height that never decays, so the pulse never falls back to 1 %
btail out_tail 0 v = 0.6 + crrc(height, t0) + 0.03*height*(time > t0 ? 1 : 0)
* injected 50 ns before the record ends, so it has not peaked there
blate out_late 0 v = 0.6 + crrc(height, 1.15u)
vflat flat 0 0.6

.control
set num_threads=1
* tmax equal to the step holds every step at 1 ns once the first steps have grown
tran 1n 1.2u 0 1n
write crrc_pulse_binary.raw v(out) v(out_negative) v(out_tail) v(out_late) v(flat)
set filetype=ascii
write crrc_pulse_ascii.raw v(out) v(out_negative) v(out_tail) v(out_late) v(flat)
.endc

.end
