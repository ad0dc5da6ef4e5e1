linearity as eleven plots of one analytic CR-RC pulse each for the measure tests

* Each plot holds one charge of 0, 36 ... 360 fC injected at 100 ns, a CR-RC pulse (tau 100 ns)
* of 4.7 mV/fC times the charge plus 0.45 uV/fC^2 times its square on a 0.6 V baseline. The
* worst distance from the best-fit line is 0.4998 % of the 360 fC height. A second file holds
* only the first ten plots.
.param charge = 0
.param tau = 100n
.param t0 = 100n
.param height = {4.7m*charge + 0.45u*charge*charge}
.func x() {max(time - t0, 0)/tau}

bout out 0 v = 0.6 + height*x()*exp(1 - x())
.tran 2n 1u 0 2n

.control
set num_threads=1
set filetype=ascii
set appendwrite
foreach q 0 36 72 108 144 180 216 252 288 324
  alterparam charge = $q
  reset
  run
  write lin_plots.raw v(out)
  write lin_ten_plots.raw v(out)
end
alterparam charge = 360
reset
run
write lin_plots.raw v(out)
.endc

.end
