two pulses of opposite sign and unequal height for the measure tests

* A 10 mV CR-RC pulse (tau 100 ns) injected at 100 ns and a 30 mV one of the other sign at
* 1.1 us, on a 0.6 V baseline, in each order of sign and of size.
.param tau = 100n
.func x(start) {max(time - start, 0)/tau}
.func crrc(h, start) {h*x(start)*exp(1 - x(start))}

bdip_bump dip_bump 0 v = 0.6 + crrc(-10m, 100n) + crrc(30m, 1.1u)
bbump_dip bump_dip 0 v = 0.6 + crrc(10m, 100n) + crrc(-30m, 1.1u)
bbig_bump_dip big_bump_dip 0 v = 0.6 + crrc(30m, 100n) + crrc(-10m, 1.1u)
bbig_dip_bump big_dip_bump 0 v = 0.6 + crrc(-30m, 100n) + crrc(10m, 1.1u)

.control
set num_threads=1
set filetype=ascii
tran 2n 2.5u 0 2n
write excursion.raw v(dip_bump) v(bump_dip) v(big_bump_dip) v(big_dip_bump)
.endc

.end
