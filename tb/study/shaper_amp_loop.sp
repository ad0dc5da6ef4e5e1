shaper amplifier A1 in its lossy integrator, open-loop gain, loop gain and noise

.include corner.spice
.include stages_cells.sp

* The pole-zero network, the shaper's R and C and the RC stage are ideal and noiseless here, so
* that the noise at sout is A1's own. Cs = C2 = 0.25 pF and Cpz = 12.8 Cs, Rs = R2 for 90 ns and
* Rpz Cpz = 5 us. The preamplifier output and A1's reference are ideal sources.
.param cs = 0.25p
.param cpz = {12.8*cs}
.param rs = {90n/cs}
.param rpz = {5u/cpz}
.param vcsa = 2.29
.param vref = {(0.6 + vcsa*rs/rpz)/(1 + rs/rpz)}

* ideal supply and 10 uA bias
vdd vdd 0 3.3
vsupply vdd supply 0
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
vcsa csa 0 {vcsa} ac 1
vref ref 0 {vref}
cpz csa sin {cpz}
rpz csa sin {rpz} noisy=0
cs sin sout {cs}
rs sin sout {rs} noisy=0
xamp sin ref drive supply 0 ibias shaper_amp
r2 sout rc {rs} noisy=0
c2 rc 0 {cs}

* Tian's probe between A1's output devices and its load with the feedback
vprobe sout drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
set rndseed=1
op
let supply_ua = 1e6*i(vsupply)
let sout_v = v(sout)
echo "supply_ua = $&supply_ua"
echo "sout_v = $&sout_v"

* open-loop gain under its load, from the closed loop driven at the preamplifier output
ac dec 40 1k 1g
let gain = -v(sout)/v(sin)
let gain_db = db(gain)
meas ac unity when gain_db=0
let gain_db_1khz = gain_db[0]
meas ac gain_db_10meg find gain_db at=10e6
let unity_mhz = unity/1e6
let gbw_at_10meg_mhz = 10*10^(gain_db_10meg/20)
echo "open_loop_db_1khz = $&gain_db_1khz"
echo "unity_gain_mhz = $&unity_mhz"
echo "gbw_at_10mhz_mhz = $&gbw_at_10meg_mhz"

* loop gain at A1's feedback factor
alter vcsa acmag = 0
alter vprobe acmag = 1
ac dec 40 1k 1g
let voltage_ratio = -v(drive)/v(sout)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let current_ratio = (1 + i(vprobe))/(-i(vprobe))
let tv = {$voltage_plot}.voltage_ratio
let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_phase at=crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
echo "loop_crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

* A1's noise referred to the preamplifier output, at 1 MHz
alter iprobe acmag = 0
alter vcsa acmag = 1
noise v(sout) vcsa dec 10 100k 10meg
setplot previous
* the eleventh point of a decade sweep from 100 kHz is 1 MHz
let noise_1meg_nv = 1e9*inoise_spectrum[10]
let noise_frequency = frequency[10]
echo "noise_frequency_hz = $&noise_frequency"
echo "noise_at_csa_out_nv_1mhz = $&noise_1meg_nv"
.endc

.end
