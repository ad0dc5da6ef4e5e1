* csa of cells.spice as an extracted netlist: flat, with each net x1/n of the schematic named x1_n
.subckt csa IN OUT IBIAS VDD VSS
X0 xpre_n1 IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X1 csa_out gci xpre_n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2 csa_out gcl xpre_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X3 xpre_n2 gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X4 IN csa_out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 csa_out xpre_xfeedback_r_a_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X6 xpre_xfeedback_r_a_1 IN VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X7 sf_out csa_out VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X8 sf_out nbias_csa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X9 x xshaper_sin VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X10 xshaper_sin sout sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 xshaper_xshaper_amp_tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X12 xshaper_xshaper_amp_stage xshaper_ref xshaper_xshaper_amp_tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X13 sout xshaper_xshaper_amp_stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
X14 xshaper_ref xshaper_xreference_r_b_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X15 xshaper_xreference_r_b_1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X16 OUT sout xbuffer_deg_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X17 xbuffer_deg_n1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X18 xbias_nb VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X19 xbias_nb xbias_xfilter_r_a_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X20 xbias_xfilter_r_a_1 gl VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
C0 csa_out VSS 1.2f
C1 IN csa_out 0.4f
C2 xshaper_sin sout 0.2f
.ends
