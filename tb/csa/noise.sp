channel noise at OUT from 1 kHz to 1 GHz over the charge gain, with the parts of each device

.param cdet=50p
* scale of the paced steps and the step ceiling, 0.1 in make bench-steps
.param step_scale=1
.csparam step_scale={step_scale}
.include build/csa_resistor_noise.spice

* the cell's operating point at tt as the start of this one's, written by make csa
.include build/csa_nodeset.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 {vdd}
Ibias ibias 0 10u
cdet in 0 {cdet}
* the 1 ns test step starts at 100 ns, so its midpoint is at 100.5 ns
vtest test 0 dc 0 ac 1 pulse(0 0.144 100n 1n 1n 40u 80u)
ctest test in 1p
cload out 0 10p

* Pace the step near 1.3 ns over the rise and the peak, as in the pulse bench. Against step_scale
* 0.1 in make bench-steps at tt on 50 pF, on the four-stage cell of make csa with 434 kit devices, the gain
* read 4.87929 and 4.87920 mV/fC and enc_e 1603.18 and 1603.21 e-, within the 0.01 % that the deck
* holds.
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

* input FET current of one active finger (xm0 and xm81 are the row's dummies)
op
let input_finger_ua = 1e6*abs(@m.xdut.xpre.xinput.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "input_finger_ua = $&input_finger_ua"
* the cell's active input fingers, which the post script checks against the netlist
echo "input_fingers = 80"

* charge gain at 144 fC, as the pulse bench measures it
let step_ceiling = 100n*step_scale
tran 1n 600n 0 $&step_ceiling
meas tran baseline_v find v(out) at=100n
meas tran peak_v max v(out) from=100.5n to=600n
let gain_mv_fc = 1e3*(peak_v - baseline_v)/144
echo "gain_mv_fc = $&gain_mv_fc"
set gain = "$&gain_mv_fc"

* One point a summary gives each device its own integrated part in the second plot. The parts go
* to their own file, which the post script groups.
noise v(out) vtest dec 25 1k 1g 1
setplot noise2
print all > noise_parts.txt
let vnoise_uv = 1e6*onoise_total
echo "vnoise_uv = $&vnoise_uv"
* mV/fC is 1e12 V/C
let enc_e = onoise_total/($gain*1e12*1.602176634e-19)
echo "enc_e = $&enc_e"
.endc

.end
