* whole channel in the second topology, included by every channel bench after run.spice (corner,
* res_ratio, cap_ratio, cdet and the CSA core) and stages_cells.sp

* The resistors and the signal capacitors Cf, Cpz and Cs are ideal and take the corner's ratio of
* the xhigh_po stripe and of the 5 um MIM unit from data/passives.csv. The bias filters and
* decoupling capacitors are kit MIM plates, which carry their own corner.
.param cf_tt = 1p
.param rf_tt = 5meg
.param cs_tt = 0.25p
.param cpz_tt = 4.495p
.param rpz_tt = {rf_tt*cf_tt/cpz_tt}
.param rin_tt = 14.29k
.param rs_tt = 271.5k
.param rfilter_tt = 13.27meg
.param rload_cascode_tt = 63k
.param rgate_tt = 69k
.param rref_top_tt = 8.2meg
.param rref_bottom_tt = 2.127meg
.param rbias_tt = 2meg
.param rquiet_tt = 10meg

.param cf = {cf_tt*cap_ratio}
.param rf = {rf_tt*res_ratio}
.param cs = {cs_tt*cap_ratio}
.param cpz = {cpz_tt*cap_ratio}
.param rpz = {rpz_tt*res_ratio}
.param rin = {rin_tt*res_ratio}
.param rs = {rs_tt*res_ratio}
.param rfilter = {rfilter_tt*res_ratio}
.param rload_cascode = {rload_cascode_tt*res_ratio}
.param rgate = {rgate_tt*res_ratio}
.param rref_top = {rref_top_tt*res_ratio}
.param rref_bottom = {rref_bottom_tt*res_ratio}
.param rbias = {rbias_tt*res_ratio}
.param rquiet = {rquiet_tt*res_ratio}

* one sense source per supply branch
vinput vdd supply_input 0
vshaper vdd supply_shaper 0
voutput vdd supply_output 0
vbias vdd supply_bias 0

* IBIAS diode and nbias from the stages study. Its load reference and PMOS cascode diode were
* sized for the preamplifier stand-in and are left unconnected here.
xbias ibias nbias nload_raw ncas_input pcas_input supply_bias 0 channel_bias

* The drains of A1 and of the output stage kick ibias and nbias by a few mV on a full-scale pulse.
* The CSA's bias and the follower's sink take them through their own RC filters, since a few mV
* on the follower's sink is a signal at sf_out and the input cascode's gate turns it into charge.
* The PMOS line feeds the input cascode's gate and is filtered the harder, for its noise.
rbias_p ibias pbias_csa {rquiet}
xcbias_p_1 pbias_csa supply_bias sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcbias_p_2 pbias_csa supply_bias sky130_fd_pr__cap_mim_m3_1 w=35 l=35
rbias_n nbias nbias_csa {rbias}
xcbias_n nbias_csa 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* load reference: one 2/8 unit at 10 uA for the 1:200 load, with the load cascode's gate
* a resistor's drop above it, and the load's gate filter
xload_source gcl pbias_csa supply_bias supply_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
rload_cascode gcl nb {rload_cascode}
xload_diode nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
rfilter nb gl {rfilter}
xcfilter_1 gl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcfilter_2 gl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcfilter_3 gl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcfilter_4 gl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcfilter_5 gl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* Four plates hold the load cascode's gate, which its gate-drain capacitance couples to the output.
xcdec_load_1 gcl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcdec_load_2 gcl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcdec_load_3 gcl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcdec_load_4 gcl 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Input cascode gate. A plain diode and resistor leave gci at tens of kOhm, and the 200-finger
* cascode's gate-drain capacitance then moves it with the output and cuts the open-loop gain in
* the shaper's band to about 270. A PMOS follower in its own well holds gci at about 2 kOhm.
* Its gate sits one replica VSG and a resistor's drop below a diode at the cascode's density, so
* M1 keeps VSD near that drop less the cascode's body effect at every corner. Noise on gci moves
* M1's drain and reaches the input through M1's output conductance, so the follower's gate is
* filtered below 4 kHz and the follower runs at 30 uA. gci has no capacitor: on the follower's
* resistance the coupled output stays in quadrature, and a capacitor there brings it in phase and
* costs 2 to 6 % of the open-loop gain.
xgate_diode ga ga supply_bias supply_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xgate_replica gb gb ga ga sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
rgate gb vg {rgate}
xgate_sink vg nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
rgate_filter vg vg_filtered {rquiet}
xcgate_1 vg_filtered 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcgate_2 vg_filtered 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcascode_source_1 gci pbias_csa supply_bias supply_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_source_2 gci pbias_csa supply_bias supply_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_source_3 gci pbias_csa supply_bias supply_bias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_1 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_2 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_3 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_4 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_5 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcascode_follower_6 0 vg_filtered gci gci sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1

* CSA feedback. fb is tied to IN by each bench, and to an AC ground in the open-loop run.
* vprobe is the voltage source of Tian's probe, 0 V outside the loop run.
vprobe csa_out csa_drive dc 0 ac 0
cf csa_out fb {cf}
rf csa_out fb {rf}

* NMOS source follower, bulk on ground, and its sink from the filtered nbias
xfollower_1 supply_shaper csa_out sf_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfollower_2 supply_shaper csa_out sf_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfollower_3 supply_shaper csa_out sf_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfollower_4 supply_shaper csa_out sf_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfollower_5 supply_shaper csa_out sf_out 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfollower_sink_1 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_2 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_3 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_4 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_5 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_6 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_7 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_8 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_9 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_10 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xfollower_sink_11 sf_out nbias_csa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2

* pole-zero and CR into A1's virtual ground, A1 as a lossy integrator
cpz sf_out x {cpz}
rpz sf_out x {rpz}
rin x sin {rin}
cs sin sout {cs}
rs sin sout {rs}
xamp sin ref sout supply_shaper 0 ibias shaper_amp

* A1's reference, a divider of the supply set for a 0.6 V baseline
rref_top supply_shaper ref {rref_top}
rref_bottom ref 0 {rref_bottom}
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* class-AB output stage as a unity-gain follower
xstage sout out out supply_output 0 ibias nbias output_stage
