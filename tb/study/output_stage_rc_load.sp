RC stage loaded by the output stage's input, peak linearity against the RC capacitor

.include corner.spice
.include stages_cells.sp

* The CR output is an ideal step with a 90 ns decay, the RC stage ideal with R2 C2 = 90 ns. The
* copy without the output stage gives each pulse's unloaded peak.
.param amplitude = 1
.param c2 = 0.25p
.param start = 50n

* ideal supply and 10 uA bias
vdd vdd 0 3.3
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
bsout sout 0 v = 0.6 + (time > start ? amplitude*exp(1)*exp(-(time-start)/90n) : 0)
r2 sout rc {90n/c2}
c2 rc 0 {c2}
xstage rc out out vdd 0 ibias nbias output_stage
cload out 0 10p
r2_unloaded sout rc_unloaded {90n/c2}
c2_unloaded rc_unloaded 0 {c2}

.control
set num_threads=1
set rndseed=1
foreach c2_ff 250 500 1000 2000
  alterparam c2 = $c2_ff*1e-15
  let count = 0
  let peaks_in = vector(6)
  let peaks_out = vector(6)
  foreach amplitude_mv 100 500 1000 1500 2000 2120
    alterparam amplitude = $amplitude_mv/1000
    reset
    tran 0.1n 500n 0 0.1n
    meas tran peak_unloaded max v(rc_unloaded)
    meas tran peak_out max v(out)
    let peaks_in[count] = peak_unloaded - 0.6
    let peaks_out[count] = peak_out - v(out)[0]
    let count = count + 1
  end
  let ratio = peaks_out/peaks_in
  let xmean = mean(peaks_in)
  let ymean = mean(peaks_out)
  let slope = mean((peaks_in-xmean)*(peaks_out-ymean))/mean((peaks_in-xmean)^2)
  let inl_pct = 100*vecmax(abs(peaks_out - ymean - slope*(peaks_in-xmean)))/peaks_out[5]
  let ratio_small = ratio[0]
  let ratio_large = ratio[5]
  echo "peak_ratio_100mv_c2_$c2_ff = $&ratio_small"
  echo "peak_ratio_2120mv_c2_$c2_ff = $&ratio_large"
  echo "peak_inl_pct_c2_$c2_ff = $&inl_pct"
end
.endc

.end
