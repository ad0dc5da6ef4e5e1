CSA loop gain in the channel by Tian's probe at csa_out, and its phase margin

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

vdd vdd 0 3.3
ibias ibias 0 10u
vfb fb in 0
cdet in 0 {cdet}
ctest in 0 1p
cload out 0 10p

* Tian's probe: vprobe of the netlist between the core's drains (csa_drive) and the loads at
* csa_out, and this current source at the drains
iprobe 0 csa_drive dc 0 ac 0

.control
set num_threads=1
set rndseed=1
op
alter vprobe acmag = 1
ac dec 40 10k 10g
let voltage_ratio = -v(csa_drive)/v(csa_out)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10k 10g
let current_ratio = (1 + i(vprobe))/(-i(vprobe))
let tv = {$voltage_plot}.voltage_ratio
let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_phase at=crossover
meas ac loop_db_band find loop_db at=1.6e6
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
let loop_band = 10^(loop_db_band/20)
echo "loop_crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
echo "loop_gain_band = $&loop_band"
.endc

.end
