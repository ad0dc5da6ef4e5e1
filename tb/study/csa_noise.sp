charge-sensitive preamplifier with an ideal CR-RC shaper, noise and charge gain

* run.spice holds the corner, the parameters, the CSA core and its bias (tb/study/study.py deck)
.include run.spice

* detector, test charge and feedback
cdet in 0 {cdet}
vtest test 0 dc 0 ac 1 pulse(0 {qtest/ctest} 100n 1n 1n 20u 40u)
ctest test in {ctest}
cf csa_out in {cf}
rf csa_out in {rf}

* pole-zero into the shaper amplifier's virtual ground
cpz csa_out sin {cpz}
rpz csa_out sin {rpz}

* Hold the amplifier's reference at the CSA's output level through a noiseless 1 s RC, so
* that no DC flows in Rpz and the reference is an AC ground.
rref csa_out ref 1g noisy=0
cref ref 0 1
ea1 sout 0 ref sin 1e6
rs sout sin {rs}
cs sout sin {cs}

* RC of the shaper, the same R and C
r2 sout out {rs}
c2 out 0 {cs}

.control
set num_threads=1
option seed=1
op

let v_in = v(in)
let v_csa_out = v(csa_out)
let v_n1 = v(n1)
let v_n2 = v(n2)
let v_gl = v(gl)
let i_branch_ma = 1e3*abs(i(vsense_in))
let i_load_ma = 1e3*abs(i(vsense_load))
let gm1_ms = 1e3*@{$m1}[gm]*$n_m1
let gm1_id = @{$m1}[gm]/abs(@{$m1}[id])
let gds1_us = 1e6*@{$m1}[gds]*$n_m1
let gm2_ms = 1e3*@{$m2}[gm]*$n_m2
let gds2_us = 1e6*@{$m2}[gds]*$n_m2
let gm3_ms = 1e3*@{$m3}[gm]*$n_m3
let gm3_id = @{$m3}[gm]/abs(@{$m3}[id])
let gds3_us = 1e6*@{$m3}[gds]*$n_m3
let gm4_ms = 1e3*@{$m4}[gm]*$n_m4
let gds4_us = 1e6*@{$m4}[gds]*$n_m4
let sat1_v = abs(@{$m1}[vds]) - abs(@{$m1}[vdsat])
let sat2_v = abs(@{$m2}[vds]) - abs(@{$m2}[vdsat])
let sat3_v = abs(@{$m3}[vds]) - abs(@{$m3}[vdsat])
let sat4_v = abs(@{$m4}[vds]) - abs(@{$m4}[vdsat])
print v_in v_csa_out v_n1 v_n2 v_gl i_branch_ma i_load_ma
print gm1_ms gm1_id gds1_us gm2_ms gds2_us gm3_ms gm3_id gds3_us gm4_ms gds4_us
* margin of the cascode at csa_out after the 0.36 V of the 360 fC full scale
let swing_margin_v = abs(@{$low}[vds]) - abs(@{$low}[vdsat]) - 0.36
print sat1_v sat2_v sat3_v sat4_v swing_margin_v

* one point a summary gives each device its own integrated part in noise2
noise v(out) vtest dec 25 1k 1g 1
setplot noise2
print all

tran 0.5n 1.2u 0 0.5n
meas tran vbase find v(out) at=99n
meas tran vtop max v(out) from=100n to=1.2u
meas tran ttop max_at v(out) from=100n to=1.2u
let vpeak = vtop - vbase
let tpeak_ns = 1e9*(ttop - 100.5n)
print vpeak tpeak_ns qtest
.endc

.end
