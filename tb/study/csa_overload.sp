charge-sensitive preamplifier with an ideal CR-RC shaper, full scale and overload

* run.spice holds the corner, the parameters, the CSA core and its bias (tb/study/study.py deck)
.include run.spice

* The output's limit of recovery is 1 % of the 1.7 V full scale.
.param vlimit = 17m
.csparam vlimit = {vlimit}

cdet in 0 {cdet}
vtest test 0 dc 0 pulse(0 {qtest/ctest} 100n 1n 1n 100u 200u)
ctest test in {ctest}
cf csa_out in {cf}
rf csa_out in {rf}
cpz csa_out sin {cpz}
rpz csa_out sin {rpz}
rref csa_out ref 1g noisy=0
cref ref 0 1
ea1 sout 0 ref sin 1e6
rs sout sin {rs}
cs sout sin {cs}
r2 sout out {rs}
c2 out 0 {cs}

.control
set num_threads=1
option seed=1
let charges_fc = vector(4)
let charges_fc[0] = 144
let charges_fc[1] = 360
let charges_fc[2] = 720
let charges_fc[3] = 2160
let k = 0
while k < 4
  let q = charges_fc[k]
  let amp = 1e-15*q/ctest
  alter @vtest[pulse] = [ 0 $&amp 100n 1n 1n 100u 200u ]
  tran 2n 40u 0 2n
  meas tran vbase find v(out) at=99n
  meas tran vtop max v(out) from=100n to=40u
  meas tran ttop max_at v(out) from=100n to=40u
  meas tran csa_base find v(csa_out) at=99n
  meas tran csa_low min v(csa_out) from=100n to=40u
  let deviation = abs(v(out) - vbase)
  meas tran tsettle when deviation=$&vlimit cross=last
  set label = $&q
  let gain_mv_fc_{$label} = 1e3*(vtop - vbase)/q
  let csa_swing_v_{$label} = csa_base - csa_low
  let recover_us_{$label} = 1e6*(tsettle - 100.5n)
  print gain_mv_fc_{$label} csa_swing_v_{$label} recover_us_{$label}
  let k = k + 1
end
.endc

.end
