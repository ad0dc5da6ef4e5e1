shaper amplifier A1 against an ideal amplifier, CR and RC on a step at the preamplifier output

.include corner.spice
.include stages_cells.sp

* The networks are ideal, as in the loop bench. The preamplifier output is an ideal step down
* with a 1 ns rise and the 5 us decay of Rf Cf, so the peaking time of the RC output minus that
* of the ideal amplifier's copy is A1's own delay.
.param cs = 0.25p
.param cpz = {12.8*cs}
.param rs = {90n/cs}
.param rpz = {5u/cpz}
.param vcsa = 2.29
.param vref = {(0.6 + vcsa*rs/rpz)/(1 + rs/rpz)}
.param step = 0.1
.param start = 50n

* ideal supply and 10 uA bias
vdd vdd 0 3.3
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
bcsa csa 0 v = vcsa - (time > start ? step*exp(-(time-start)/5u)*(1-exp(-(time-start)/1n)) : 0)
vref ref 0 {vref}

* transistor-level A1
cpz csa sin {cpz}
rpz csa sin {rpz}
cs sin sout {cs}
rs sin sout {rs}
xamp sin ref sout vdd 0 ibias shaper_amp
r2 sout rc {rs}
c2 rc 0 {cs}

* ideal amplifier
cpz_ideal csa sin_ideal {cpz}
rpz_ideal csa sin_ideal {rpz}
cs_ideal sin_ideal sout_ideal {cs}
rs_ideal sin_ideal sout_ideal {rs}
eamp sout_ideal 0 ref sin_ideal 1e6
r2_ideal sout_ideal rc_ideal {rs}
c2_ideal rc_ideal 0 {cs}

.control
set num_threads=1
set rndseed=1
let count = 0
let steps = vector(5)
let peaks = vector(5)
foreach step_mv 10 25 50 100 150
  alterparam step = $step_mv/1000
  reset
  tran 0.05n 500n 0 0.05n
  meas tran peak max v(rc)
  meas tran peak_time max_at v(rc)
  meas tran peak_ideal max v(rc_ideal)
  meas tran peak_time_ideal max_at v(rc_ideal)
  meas tran sout_peak max v(sout)
  let delay_ns = 1e9*(peak_time - peak_time_ideal)
  let peak_ratio = (peak - v(rc)[0])/(peak_ideal - v(rc_ideal)[0])
  let sout_over_rc = (sout_peak - v(sout)[0])/(peak - v(rc)[0])
  echo "delay_ns_$step_mv = $&delay_ns"
  echo "peak_ratio_$step_mv = $&peak_ratio"
  echo "sout_peak_v_$step_mv = $&sout_peak"
  echo "sout_over_rc_peak_$step_mv = $&sout_over_rc"
  let steps[count] = $step_mv/1000
  let peaks[count] = peak - v(rc)[0]
  let count = count + 1
end

* deviation of the RC output's peak from the best-fit line, in % of the largest peak
let smean = mean(steps)
let pmean = mean(peaks)
let slope = mean((steps-smean)*(peaks-pmean))/mean((steps-smean)^2)
let peak_inl_pct = 100*vecmax(abs(peaks - pmean - slope*(steps-smean)))/peaks[4]
echo "peak_inl_pct = $&peak_inl_pct"

* the highest sout, from a step that asks for more than the supply
alterparam step = 0.25
reset
tran 0.05n 300n 0 0.05n
meas tran sout_max max v(sout)
echo "sout_max_v = $&sout_max"
.endc

.end
