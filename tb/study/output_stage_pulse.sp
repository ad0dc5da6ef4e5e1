output stage as a unity-gain follower, CR-RC pulses of 100 ns on a 0.6 V baseline

.include corner.spice
.include stages_cells.sp

.param amplitude = 1
.param tp = 100n
.param start = 50n

* ideal supply and 10 uA bias
vdd vdd 0 3.3
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
* ideal CR-RC pulse, peak at start + tp
bin in 0 v = 0.6 + (time > start ? amplitude*((time-start)/tp)*exp(1-(time-start)/tp) : 0)
xstage in out out vdd 0 ibias nbias output_stage
cload out 0 10p

.control
set num_threads=1
set rndseed=1
let count = 0
let peaks_in = vector(8)
let peaks_out = vector(8)
let linear = vector(8)
let error_max_mv = 0
foreach amplitude_mv 100 250 500 1000 1500 2000 2120 2150
  alterparam amplitude = $amplitude_mv/1000
  reset
  tran 0.05n 600n 0 0.05n
  meas tran peak_in max v(in)
  meas tran time_in max_at v(in)
  meas tran peak_out max v(out)
  meas tran time_out max_at v(out)
  let baseline = v(out)[0]
  let error_mv = 1e3*(peak_out - peak_in)
  let delay_ns = 1e9*(time_out - time_in)
  echo "peak_out_v_$amplitude_mv = $&peak_out"
  echo "peak_error_mv_$amplitude_mv = $&error_mv"
  echo "delay_ns_$amplitude_mv = $&delay_ns"
  if abs(error_mv) > error_max_mv
    let error_max_mv = abs(error_mv)
  end
  let peaks_in[count] = peak_in - 0.6
  let peaks_out[count] = peak_out - baseline
  let linear[count] = $amplitude_mv le 2120
  let count = count + 1
end
echo "peak_error_max_mv = $&error_max_mv"

* deviation of the output's peak above its baseline from the best-fit line, pulses up to 2.72 V
let share = mean(linear)
let xmean = mean(peaks_in*linear)/share
let ymean = mean(peaks_out*linear)/share
let pulse_gain = mean((peaks_in-xmean)*(peaks_out-ymean)*linear)/mean((peaks_in-xmean)^2*linear)
let deviation = (peaks_out - ymean - pulse_gain*(peaks_in-xmean))*linear
let pulse_inl_mv = 1e3*vecmax(abs(deviation))
let pulse_inl_pct = 100*pulse_inl_mv/2120
echo "pulse_gain = $&pulse_gain"
echo "pulse_inl_mv = $&pulse_inl_mv"
echo "pulse_inl_pct = $&pulse_inl_pct"
.endc

.end
