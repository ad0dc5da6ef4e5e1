channel power-up from a 10 us supply ramp, outside CI

.param cdet=50p

xdut in out ibias vdd 0 csa
vdd vdd 0 pwl(0 0 10u {vdd})
* the bias sink rises with the supply, as the reference's output would
Ibias ibias 0 pwl(0 0 10u 10u)
cdet in 0 {cdet}
cload out 0 10p

.control
set num_threads=1
set rndseed=1
* Start from zero: the filtered bias lines and Rf on Cdet settle in hundreds of us.
tran 10n 3m 0 2u uic
meas tran out_1ms_v find v(out) at=1m
meas tran out_3ms_v find v(out) at=3m
meas tran csa_out_3ms_v find v(xdut.csa_out) at=3m
.endc

.end
