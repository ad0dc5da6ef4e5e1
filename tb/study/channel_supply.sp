channel operating point: supply current per branch, DC levels and the devices' margins

.include run.spice
.include stages_cells.sp
.include channel_netlist.sp

vdd vdd 0 3.3
ibias ibias 0 10u
vfb fb in 0
cdet in 0 {cdet}
ctest test in 1p
vtest test 0 0
cload out 0 10p

.control
set num_threads=1
set rndseed=1
op
let input_ua = 1e6*i(vinput)
let shaper_ua = 1e6*i(vshaper)
let output_ua = 1e6*i(voutput)
let bias_ua = 1e6*i(vbias)
let channel_ma = -1e3*i(vdd)
* the two branches of the stages study's bias that the chosen core leaves unconnected
let bias_unused_ua = 1e6*(abs(@m.xbias.xsource_load.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xbias.xsink_pcas.msky130_fd_pr__nfet_g5v0d10v5[id]))
let load_ua = 200e6*@m.xm3_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower_ua = 5e6*@m.xfollower_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gate_follower_ua = 6e6*abs(@m.xcascode_follower_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gate_chain_ua = 1e6*@m.xgate_sink.msky130_fd_pr__nfet_g5v0d10v5[id]
let load_reference_ua = 1e6*abs(@m.xload_source.msky130_fd_pr__pfet_g5v0d10v5[id])
let reference_ua = 1e6*v(ref)/@rref_bottom[resistance]
let a1_ua = shaper_ua - follower_ua - reference_ua
echo "input_ua = $&input_ua"
echo "shaper_ua = $&shaper_ua"
echo "output_ua = $&output_ua"
echo "bias_ua = $&bias_ua"
echo "channel_ma = $&channel_ma"
echo "bias_unused_ua = $&bias_unused_ua"
echo "load_ua = $&load_ua"
echo "follower_ua = $&follower_ua"
echo "gate_follower_ua = $&gate_follower_ua"
echo "gate_chain_ua = $&gate_chain_ua"
echo "load_reference_ua = $&load_reference_ua"
echo "reference_ua = $&reference_ua"
echo "a1_ua = $&a1_ua"

* DC levels
foreach node csa_out n1 n2 gl gcl gci sf_out x sin ref sout out ibias nbias
  let level = v($node)
  echo "{$node}_v = $&level"
end

* the follower's gain and output resistance with its body effect, per finger times five
let gm_sf = 5*@m.xfollower_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb_sf = 5*@m.xfollower_1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_sf = 5*@m.xfollower_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let g_sf = gm_sf/(gm_sf + gmb_sf + gds_sf)
let r_sf_ohm = 1/(gm_sf + gmb_sf + gds_sf)
let gm_sf_ms = 1e3*gm_sf
echo "gm_sf_ms = $&gm_sf_ms"
echo "g_sf = $&g_sf"
echo "r_sf_ohm = $&r_sf_ohm"
let gm1_ms = 200e3*@m.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
echo "gm1_ms = $&gm1_ms"

* saturation margins VDS - Vdsat of the core
let sat_m1_v = abs(@m.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sat_m2_v = abs(@m.xm2_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xm2_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sat_m3_v = @m.xm3_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xm3_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sat_m4_v = @m.xm4_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xm4_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sat_follower_sink_v = @m.xfollower_sink_1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xfollower_sink_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "sat_m1_v = $&sat_m1_v"
echo "sat_m2_v = $&sat_m2_v"
echo "sat_m3_v = $&sat_m3_v"
echo "sat_m4_v = $&sat_m4_v"
echo "sat_follower_sink_v = $&sat_follower_sink_v"
.endc

.end
