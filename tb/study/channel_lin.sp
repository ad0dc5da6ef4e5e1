channel linearity: the charges 0, 36 ... 360 fC, each from the operating point in its own transient

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

* the test step of 1 ns through 1 pF starts at 100 ns, so its midpoint is at 100.5 ns
.param qtest = 0
vdd vdd 0 3.3
ibias ibias 0 10u
vfb fb in 0
cdet in 0 {cdet}
vtest test 0 dc 0 pulse(0 {qtest/1p} 100n 1n 1n 40u 80u)
ctest test in 1p
cload out 0 10p

.control
set num_threads=1
set rndseed=1
* eleven plots in one raw file, in the order of charge
set appendwrite
foreach charge 0 36 72 108 144 180 216 252 288 324 360
  alterparam qtest = {$charge}f
  reset
  tran 0.5n 1.2u 0 0.5n
  write lin.raw v(out)
end
.endc

.end
