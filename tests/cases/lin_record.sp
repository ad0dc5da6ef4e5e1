linearity record of eleven analytic CR-RC pulses for the measure tests

* The k-th charge, 36 k fC, is injected at 1 us + k 2 us and gives a CR-RC pulse (tau 100 ns)
* of 4.7 mV/fC times the charge plus a quadratic term c Q^2 on a 0.6 V baseline. With c of
* 0.45 uV/fC^2 the worst distance from the best-fit line is 0.4998 % of the 360 fC height, and
* with 0.96 uV/fC^2 it is 1.0274 %.
.param tau = 100n
.param first = 1u
.param spacing = 2u
.param gain = 4.7m
.func x(k) {max(time - first - k*spacing, 0)/tau}
.func crrc(k, c) {(gain*36*k + c*(36*k)*(36*k))*x(k)*exp(1 - x(k))}

bhalf out_half 0 v = 0.6
+ + crrc(1, 0.45u)
+ + crrc(2, 0.45u)
+ + crrc(3, 0.45u)
+ + crrc(4, 0.45u)
+ + crrc(5, 0.45u)
+ + crrc(6, 0.45u)
+ + crrc(7, 0.45u)
+ + crrc(8, 0.45u)
+ + crrc(9, 0.45u)
+ + crrc(10, 0.45u)
bpast out_past 0 v = 0.6
+ + crrc(1, 0.96u)
+ + crrc(2, 0.96u)
+ + crrc(3, 0.96u)
+ + crrc(4, 0.96u)
+ + crrc(5, 0.96u)
+ + crrc(6, 0.96u)
+ + crrc(7, 0.96u)
+ + crrc(8, 0.96u)
+ + crrc(9, 0.96u)
+ + crrc(10, 0.96u)
* the 144 fC pulse left out
bmissing out_missing 0 v = 0.6
+ + crrc(1, 0.45u)
+ + crrc(2, 0.45u)
+ + crrc(3, 0.45u)
+ + crrc(5, 0.45u)
+ + crrc(6, 0.45u)
+ + crrc(7, 0.45u)
+ + crrc(8, 0.45u)
+ + crrc(9, 0.45u)
+ + crrc(10, 0.45u)

.control
set num_threads=1
tran 2n 23u 0 2n
write lin_record.raw v(out_half) v(out_past) v(out_missing)
.endc

.end
