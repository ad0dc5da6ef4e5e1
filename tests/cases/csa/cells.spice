* csa cell of the noise post script's tests; each test appends the input row csa_input
.subckt test_pair A1 A2 B1 B2 SUB
xr0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr1 A1 A_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr2 B1 B_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr3 A_1 A2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr4 B_1 B2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
xr5 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
.subckt csa IN OUT IBIAS VDD VSS
xinput n1 VDD IN VDD csa_input
xfeedback_r csa_out IN sf_out x VSS test_pair
xshaper_r x sin sin sout VSS test_pair
xfilter_r nb gl IBIAS pbias_csa VSS test_pair
xlevel_r gb vg gcl nb VSS test_pair
xquiet_r vg vg_filtered nbias nbias_csa VSS test_pair
xreference_r VDD ref ref VSS VSS test_pair
.ends
