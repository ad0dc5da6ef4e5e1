channel linearity over the charges 0, 36 ... 360 fC, each in its own transient from the operating point

.param cdet=50p
* scale of the paced steps and the step ceiling, 0.1 in make bench-steps
.param step_scale=1
.csparam step_scale={step_scale}

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the control block sets the height of the 1 ns test step at 100 ns for each charge
vtest test 0 dc 0 pulse(0 0 100n 1n 1n 1u 2u)
ctest test in 1p
cload out 0 10p

* Pace the step near 1.3 ns over the rise and the peak, as in the pulse bench. Against step_scale
* 0.1 in make bench-steps, on the four-stage cell of make csa with 434 kit devices, the deck holds inl_pct
* within 0.02 % of full scale and the gain within 0.02 %, twice the pulse bench's tolerance,
* because at ff on 20 pF the largest charges' heights move against the others' with the step. On
* the cell of 1002 devices before it, inl_pct at ff on 20 pF moved 0.0126 % of full scale. The
* linearity rows allow 1 %, 0.7 % above the worst here.
*   figure        tt, 50 pF, 1 and 0.1    ff, 20 pF, 1 and 0.1
*   inl_pct       0.22880   0.22803       0.28514   0.28437
*   gain_mv_fc    4.85708   4.85698       5.60304   5.60363
.func pace(start, stop, frequency, phase) {time > start && time < stop ? cos(phase) - cos(2*pi*frequency/step_scale*(time - start) + phase) : 0}
bfast_1 fast_1 0 v = pace(100n, 240n, 250meg, 0)
bfast_2 fast_2 0 v = pace(100n, 240n, 250meg, 2*pi/3)
bfast_3 fast_3 0 v = pace(100n, 240n, 250meg, 4*pi/3)
cfast_1 fast_1 0 1f
cfast_2 fast_2 0 1f
cfast_3 fast_3 0 1f

.control
set num_threads=1
set rndseed=1
let step_ceiling = 100n*step_scale
* Each charge starts from the operating point, so none is left on Cf from the one before. alter
* keeps the parsed circuit, which alterparam and reset would expand again for every charge. The
* first plot replaces lin.raw and the other ten are appended. Each record ends 75 ns after the
* latest peak that the specification allows.
foreach charge 0 36 72 108 144 180 216 252 288 324 360
  let step_v = $charge*1e-3
  alter @vtest[pulse] = [ 0 $&step_v 100n 1n 1n 1u 2u ]
  tran 1n 300n 0 $&step_ceiling
  write lin.raw v(out)
  set appendwrite
end
.endc

.end
