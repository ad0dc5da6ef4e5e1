CR-RC network from a current pulse, measured by ngspice for the measure tests

* 144 fC as 144 uA for 1 ns from 100 ns into C1 || R1 (the CR), a unity buffer, then R2 C2 (the
* RC), both 100 ns. The output is scaled to about 4.7 mV/fC on a 0.6 V baseline.
iin 0 a pulse(0 144u 100n 10p 10p 990p 1)
c1 a 0 1p
r1 a 0 100k
ebuffer b 0 a 0 1
r2 b c 100k
c2 c 0 1p
bout out 0 v = 0.6 + 12.8*v(c)

.control
set num_threads=1
tran 1n 1.2u 0 1n
write crrc_network.raw v(out) v(a)

meas tran baseline find v(out) at=100n
meas tran peak max v(out) from=100n to=1.2u
meas tran peak_time max_at v(out) from=100n to=1.2u
* The crossings are taken on the pulse over its height, since meas rounds a level given to it
* to seven digits.
let fraction = (v(out) - baseline)/(vecmax(v(out)) - baseline)
meas tran rise_time when fraction=0.01 rise=1
meas tran fall_time when fraction=0.01 fall=1
.endc

.end
