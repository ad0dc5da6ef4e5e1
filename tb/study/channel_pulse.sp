channel pulses of 144 fC and 360 fC from the operating point, written for measure pulse

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

* the test step of 1 ns through 1 pF starts at 100 ns, so its midpoint is at 100.5 ns
.param qtest = 144f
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
foreach charge 144 360
  alterparam qtest = {$charge}f
  reset
  tran 1n 20u 0 1n
  write pulse_{$charge}.raw v(out) v(csa_out) v(sf_out) v(sout)
  meas tran csa_low min v(csa_out) from=100n to=20u
  meas tran sf_low min v(sf_out) from=100n to=20u
  meas tran sout_high max v(sout) from=100n to=20u
  let csa_swing = v(csa_out)[0] - csa_low
  let sf_swing = v(sf_out)[0] - sf_low
  echo "csa_swing_v_{$charge} = $&csa_swing"
  echo "sf_swing_v_{$charge} = $&sf_swing"
  echo "sout_high_v_{$charge} = $&sout_high"
end
.endc

.end
