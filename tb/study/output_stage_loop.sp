output stage as a unity-gain follower, loop gain with 10 pF

.include corner.spice
.include stages_cells.sp

* ideal supply and 10 uA bias
vdd vdd 0 3.3
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
vin in 0 0.6 ac 0
xstage in out drive vdd 0 ibias nbias output_stage
cload out 0 10p

* Tian's probe between the output devices and the load with the feedback
vprobe out drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
set rndseed=1
let pm_min_deg = 180
let fc_min_mhz = 1e3
let fc_max_mhz = 0
foreach cm_mv 600 1000 1300 1600 1900 2300 2750
  let vcm = $cm_mv/1000
  alter vin dc = $&vcm
  op
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10k 1g
  let voltage_ratio = -v(drive)/v(out)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10k 1g
  let current_ratio = (1 + i(vprobe))/(-i(vprobe))
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_at_crossover find loop_phase at=crossover
  let pm = 180 + phase_at_crossover
  let fc = crossover/1e6
  let dc_loop_db = loop_db[0]
  echo "pm_deg_$cm_mv = $&pm"
  echo "crossover_mhz_$cm_mv = $&fc"
  echo "loop_gain_db_10khz_$cm_mv = $&dc_loop_db"
  if pm < pm_min_deg
    let pm_min_deg = pm
  end
  if fc < fc_min_mhz
    let fc_min_mhz = fc
  end
  if fc > fc_max_mhz
    let fc_max_mhz = fc
  end
  alter iprobe acmag = 0
end
echo "pm_min_deg = $&pm_min_deg"
echo "crossover_min_mhz = $&fc_min_mhz"
echo "crossover_max_mhz = $&fc_max_mhz"

* input capacitance of the follower, the load it puts on the RC stage's capacitor
alter vin dc = 0.6
alter vin acmag = 1
op
ac lin 1 1meg 1meg
let input_cap_ff = 1e15*abs(imag(i(vin)))/(2*pi*1e6)
echo "input_cap_ff_at_0p6 = $&input_cap_ff"
alter vin dc = 2.3
op
ac lin 1 1meg 1meg
let input_cap_ff = 1e15*abs(imag(i(vin)))/(2*pi*1e6)
echo "input_cap_ff_at_2p3 = $&input_cap_ff"
.endc

.end
