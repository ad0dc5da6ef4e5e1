output stage as a unity-gain follower, DC sweep of its input

.include corner.spice
.include stages_cells.sp

* ideal supply, 10 uA bias and input source
vdd vdd 0 3.3
vsupply vdd supply 0
ibias ibias 0 10u
xbias ibias nbias nload_raw ncas_input pcas_input vdd 0 channel_bias
vin in 0 0.6
xstage in out out supply 0 ibias nbias output_stage
cload out 0 10p

.control
set num_threads=1
set rndseed=1

* quiescent point on the baseline
op
let supply_ua_at_0p6 = 1e6*i(vsupply)
let iq_output_ua_at_0p6 = 10e6*@m.xstage.xout_p0.msky130_fd_pr__pfet_g5v0d10v5[id]
let out_at_0p6_v = v(out)
echo "supply_ua_at_0p6 = $&supply_ua_at_0p6"
echo "iq_output_ua_at_0p6 = $&iq_output_ua_at_0p6"
echo "out_at_0p6_v = $&out_at_0p6_v"

* error against the input over the output range
dc vin 0.6 2.75 0.01
let error = v(out) - v(in)
let dc_error_max_mv = 1e3*vecmax(abs(error))
let out_at_2p75_v = v(out)[length(error)-1]
let dc_error_at_2p75_mv = 1e3*error[length(error)-1]
let supply_ua_max = 1e6*vecmax(i(vsupply))

* deviation from the best-fit line over 0.6 to 2.72 V
let used = v(in) le 2.7201
let share = mean(used)
let xmean = mean(v(in)*used)/share
let ymean = mean(v(out)*used)/share
let dc_gain = mean((v(in)-xmean)*(v(out)-ymean)*used)/mean((v(in)-xmean)^2*used)
let deviation = (v(out) - ymean - dc_gain*(v(in)-xmean))*used
let dc_inl_mv = 1e3*vecmax(abs(deviation))
let dc_inl_pct = 100*dc_inl_mv/2120

echo "supply_ua_max = $&supply_ua_max"
echo "out_at_2p75_v = $&out_at_2p75_v"
echo "dc_error_at_2p75_mv = $&dc_error_at_2p75_mv"
echo "dc_error_max_mv = $&dc_error_max_mv"
echo "dc_gain = $&dc_gain"
echo "dc_inl_mv = $&dc_inl_mv"
echo "dc_inl_pct = $&dc_inl_pct"
.endc

.end
