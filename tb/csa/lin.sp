channel linearity over the charges 0, 36 ... 360 fC, each from the operating point in its own transient

.param cdet=50p
.param qtest=0

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the 1 ns test step starts at 100 ns, so its midpoint is at 100.5 ns
vtest test 0 dc 0 pulse(0 {qtest/1p} 100n 1n 1n 40u 80u)
ctest test in 1p
cload out 0 10p

.control
set num_threads=1
set rndseed=1
* eleven plots in one raw file in the order of charge, the first write starting the file afresh
unset appendwrite
foreach charge 0 36 72 108 144 180 216 252 288 324 360
  alterparam qtest = {$charge}f
  reset
  tran 1n 1.2u 0 1n
  write lin.raw v(out)
  set appendwrite
end
.endc

.end
