* csa cell of the post script's tests, in its four stages; each test appends the input row csa_input
.subckt test_pair A1 A2 B1 B2 SUB
xr0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr1 A1 A_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr2 B1 B_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr3 A_1 A2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr4 B_1 B2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr5 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
.subckt test_row D0 S G B
xm0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends
.subckt test_diode D0 S B
xm0 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends
.subckt test_cap C0 C1
xc0 C0 C1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
.subckt test_amp inn inp out vdd vss pbias
xtail0 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xin_n0 load inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xin_p0 stage inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xload1 load load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xload2 stage load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive0 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends
.subckt csa_pre IN csa_out sf_out x gl gci gcl VDD VSS
xinput n1 VDD IN VDD csa_input
xcascode csa_out n1 gci VDD test_row
xload_cascode csa_out n2 gcl VSS test_row
xload n2 VSS gl VSS test_row
xcf IN csa_out test_cap
xfeedback_r csa_out IN sf_out x VSS test_pair
.ends
.subckt csa_shaper csa_out sf_out x sout IBIAS nbias_csa VDD VSS
xfollower VDD sf_out csa_out VSS test_row
xfollower_sink sf_out VSS nbias_csa VSS test_row
xcpz sf_out x test_cap
xshaper_r x sin sin sout VSS test_pair
xcs sin sout test_cap
xshaper_amp sin ref sout VDD VSS IBIAS test_amp
xreference_r VDD ref ref VSS VSS test_pair
xcref ref VSS test_cap
.ends
.subckt csa_buffer sout OUT IBIAS nbias VDD VSS
xout_p0 OUT sout deg_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xrdeg_p1 deg_p1 VDD VDD sky130_fd_pr__res_xhigh_po_0p35 l=10
xout_n0 OUT sout deg_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xrdeg_n1 deg_n1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
xtail_n0 deg_n1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends
.subckt csa_bias IBIAS nbias nbias_csa gl gci gcl VDD VSS
xbias_p IBIAS IBIAS VDD VDD test_row
xbias_n nbias VSS IBIAS VSS test_row
xsource_p gcl VDD nbias VDD test_row
xsink_n vg VSS nbias_csa VSS test_row
xload_diode nb VSS VSS test_diode
xgate_diode ga VDD VDD test_diode
xgate_replica gb ga ga test_diode
xgate_follower VSS gci vg_filtered gci test_row
xfilter_r nb gl IBIAS pbias_csa VSS test_pair
xquiet_r vg vg_filtered nbias nbias_csa VSS test_pair
xlevel_r gb vg gcl nb VSS test_pair
xcfilter gl VSS test_cap
xcbias_p pbias_csa VDD test_cap
xcgate vg_filtered VSS test_cap
xcbias_n nbias_csa VSS test_cap
xcdec_load gcl VSS test_cap
.ends
.subckt csa IN OUT IBIAS VDD VSS
xpre IN csa_out sf_out x gl gci gcl VDD VSS csa_pre
xshaper csa_out sf_out x sout IBIAS nbias_csa VDD VSS csa_shaper
xbuffer sout OUT IBIAS nbias VDD VSS csa_buffer
xbias IBIAS nbias nbias_csa gl gci gcl VDD VSS csa_bias
.ends
