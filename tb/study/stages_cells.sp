* ten fingers in parallel, for the wide devices of the preamplifier stand-in
.subckt pfet_ten_l0p5 d g s b
x0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x3 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x4 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x5 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x6 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x7 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x8 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
x9 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends

.subckt nfet_ten_l0p5 d g s b
x0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x8 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
x9 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends

.subckt nfet_ten_l2 d g s b
x0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x8 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
x9 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends

* class-AB output stage: complementary degenerated input pairs, folded cascode summing,
* floating class-AB control and common-source output devices
.subckt output_stage in fb out vdd vss pbias nbias
* input pairs, their tails and the current switches
xtail_p0 tail_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xtail_p1 tail_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xtail_n0 tail_n nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xtail_n1 tail_n nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
* The PMOS pair and its switch sit in their own n-well on the tail node.
xpin_in0 fold_b2 in deg_p1 tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpin_in1 fold_b2 in deg_p1 tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpin_fb0 fold_b1 fb deg_p2 tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpin_fb1 fold_b1 fb deg_p2 tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xnin_in0 fold_t2 in deg_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnin_in1 fold_t2 in deg_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnin_fb0 fold_t1 fb deg_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnin_fb1 fold_t1 fb deg_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
* The switches take each tail away from its pair in the other pair's part of the range, so both
* tails and the summing currents stay constant. The PMOS pair hands over near ncas and the NMOS
* pair takes over near pcas; the gap between the two, and the PMOS switch left undegenerated,
* keep the summed transconductance close to one pair's across the handover.
xpsw10 fold_b1 ncas tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpsw11 fold_b1 ncas tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpsw20 fold_b2 ncas tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpsw21 fold_b2 ncas tail_p tail_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xnsw10 fold_t1 pcas deg_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnsw11 fold_t1 pcas deg_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnsw20 fold_t2 pcas deg_n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xnsw21 fold_t2 pcas deg_n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
* The 20 kOhm degeneration widens the pairs' linear range to the tracking error of a fast edge.
xrdeg_p1 deg_p1 tail_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrdeg_p2 deg_p2 tail_p vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrdeg_n1 deg_n1 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrdeg_n2 deg_n2 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrdeg_n3 deg_n3 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrdeg_n4 deg_n4 tail_n vss sky130_fd_pr__res_high_po w=0.35 l=20.5
* summing circuit
xtop10 fold_t1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
xtop11 fold_t1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
xtop20 fold_t2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
xtop21 fold_t2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
xpcas1 branch_t1 pcas fold_t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xpcas2 gate_p pcas fold_t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xncas1 branch_b1 ncas fold_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xncas2 gate_n ncas fold_b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xmirror10 fold_b1 branch_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xmirror11 fold_b1 branch_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xmirror20 fold_b2 branch_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xmirror21 fold_b2 branch_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
* floating current source and class-AB control
xfloat_p branch_b1 class_p branch_t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
xfloat_n branch_t1 class_n branch_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xclass_p gate_n class_p gate_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
xclass_n gate_p class_n gate_n vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
* output devices
xout_p0 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p1 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p2 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p3 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p4 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p5 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p6 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p7 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p8 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_p9 out gate_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xout_n0 out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xout_n1 out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xout_n2 out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xout_n3 out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
* Miller capacitors on the cascode sources
xcomp_p out fold_t2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xcomp_n out fold_b2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* bias of the class-AB control and the cascodes
xstack_p1 stack_p stack_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xstack_p2 class_p class_p stack_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
xsink_class class_p nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xsource_class class_n pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
xstack_n2 class_n class_n stack_n vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xstack_n1 stack_n stack_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
xsink_pcas pcas nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xsource_ncas ncas pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
.ends

* shaper amplifier A1: PMOS pair, NMOS mirror load, NMOS common-source second stage
* with a PMOS current-source pull-up, Miller compensated
.subckt shaper_amp inn inp out vdd vss pbias
xtail0 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xin_n0 load inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xin_n1 load inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xin_p0 stage inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xin_p1 stage inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xload1 load load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xload2 stage load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive0 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive1 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive2 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive3 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive4 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive5 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xdrive6 out stage vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xpullup0 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup1 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup2 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup3 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup4 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup5 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup6 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup7 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup8 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xpullup9 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xcomp out stage sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
.ends

* reference of A1's non-inverting input from a divider of the supply, filtered
.subckt reference_divider ref vdd vss
xtop vdd ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=127.4
xbottom ref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=48.5
xfilter ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends

* reference of A1's non-inverting input that follows the preamplifier's DC output: a replica
* of the input FET at its current density, weighted with the supply and ground by resistors
.subckt reference_replica ref vdd vss nbias
xreplica0 replica replica vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xreplica1 replica replica vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xsink replica nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2
xfrom_replica replica ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=157
xfrom_supply vdd ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=201.7
xto_ground ref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=44.2
xfilter ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends

* channel bias: the PMOS diode at IBIAS, the NMOS diode of the stages' sinks, the 1:200
* reference of the preamplifier load with its cascode, and the preamplifier's PMOS cascode bias
.subckt channel_bias ibias nbias nload_raw ncas_input pcas_input vdd vss
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xsource_nbias nbias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xsource_load ncas_input ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xload_cascode ncas_input ncas_input nload_raw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xload_diode nload_raw nload_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
xpcas_diode pcas_input pcas_input vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
xsink_pcas pcas_input nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends

* preamplifier stand-in: input FET of 300 fingers with its cascode, and the cascoded NMOS load of
* 200 fingers that mirrors the load reference 1:200
.subckt preamp_standin in out vdd vss nload ncas pcas
xinput0 drain in vdd vdd pfet_ten_l0p5
xinput1 drain in vdd vdd pfet_ten_l0p5
xinput2 drain in vdd vdd pfet_ten_l0p5
xinput3 drain in vdd vdd pfet_ten_l0p5
xinput4 drain in vdd vdd pfet_ten_l0p5
xinput5 drain in vdd vdd pfet_ten_l0p5
xinput6 drain in vdd vdd pfet_ten_l0p5
xinput7 drain in vdd vdd pfet_ten_l0p5
xinput8 drain in vdd vdd pfet_ten_l0p5
xinput9 drain in vdd vdd pfet_ten_l0p5
xinput10 drain in vdd vdd pfet_ten_l0p5
xinput11 drain in vdd vdd pfet_ten_l0p5
xinput12 drain in vdd vdd pfet_ten_l0p5
xinput13 drain in vdd vdd pfet_ten_l0p5
xinput14 drain in vdd vdd pfet_ten_l0p5
xinput15 drain in vdd vdd pfet_ten_l0p5
xinput16 drain in vdd vdd pfet_ten_l0p5
xinput17 drain in vdd vdd pfet_ten_l0p5
xinput18 drain in vdd vdd pfet_ten_l0p5
xinput19 drain in vdd vdd pfet_ten_l0p5
xinput20 drain in vdd vdd pfet_ten_l0p5
xinput21 drain in vdd vdd pfet_ten_l0p5
xinput22 drain in vdd vdd pfet_ten_l0p5
xinput23 drain in vdd vdd pfet_ten_l0p5
xinput24 drain in vdd vdd pfet_ten_l0p5
xinput25 drain in vdd vdd pfet_ten_l0p5
xinput26 drain in vdd vdd pfet_ten_l0p5
xinput27 drain in vdd vdd pfet_ten_l0p5
xinput28 drain in vdd vdd pfet_ten_l0p5
xinput29 drain in vdd vdd pfet_ten_l0p5
xcascode0 out pcas drain vdd pfet_ten_l0p5
xcascode1 out pcas drain vdd pfet_ten_l0p5
xcascode2 out pcas drain vdd pfet_ten_l0p5
xcascode3 out pcas drain vdd pfet_ten_l0p5
xcascode4 out pcas drain vdd pfet_ten_l0p5
xcascode5 out pcas drain vdd pfet_ten_l0p5
xcascode6 out pcas drain vdd pfet_ten_l0p5
xcascode7 out pcas drain vdd pfet_ten_l0p5
xcascode8 out pcas drain vdd pfet_ten_l0p5
xcascode9 out pcas drain vdd pfet_ten_l0p5
xcascode10 out pcas drain vdd pfet_ten_l0p5
xcascode11 out pcas drain vdd pfet_ten_l0p5
xcascode12 out pcas drain vdd pfet_ten_l0p5
xcascode13 out pcas drain vdd pfet_ten_l0p5
xcascode14 out pcas drain vdd pfet_ten_l0p5
xcascode15 out pcas drain vdd pfet_ten_l0p5
xcascode16 out pcas drain vdd pfet_ten_l0p5
xcascode17 out pcas drain vdd pfet_ten_l0p5
xcascode18 out pcas drain vdd pfet_ten_l0p5
xcascode19 out pcas drain vdd pfet_ten_l0p5
xload_cascode0 out ncas load vss nfet_ten_l0p5
xload_cascode1 out ncas load vss nfet_ten_l0p5
xload_cascode2 out ncas load vss nfet_ten_l0p5
xload_cascode3 out ncas load vss nfet_ten_l0p5
xload_cascode4 out ncas load vss nfet_ten_l0p5
xload_cascode5 out ncas load vss nfet_ten_l0p5
xload_cascode6 out ncas load vss nfet_ten_l0p5
xload_cascode7 out ncas load vss nfet_ten_l0p5
xload_cascode8 out ncas load vss nfet_ten_l0p5
xload_cascode9 out ncas load vss nfet_ten_l0p5
xload_cascode10 out ncas load vss nfet_ten_l0p5
xload_cascode11 out ncas load vss nfet_ten_l0p5
xload_cascode12 out ncas load vss nfet_ten_l0p5
xload_cascode13 out ncas load vss nfet_ten_l0p5
xload_cascode14 out ncas load vss nfet_ten_l0p5
xload_cascode15 out ncas load vss nfet_ten_l0p5
xload_cascode16 out ncas load vss nfet_ten_l0p5
xload_cascode17 out ncas load vss nfet_ten_l0p5
xload_cascode18 out ncas load vss nfet_ten_l0p5
xload_cascode19 out ncas load vss nfet_ten_l0p5
xload0 load nload vss vss nfet_ten_l2
xload1 load nload vss vss nfet_ten_l2
xload2 load nload vss vss nfet_ten_l2
xload3 load nload vss vss nfet_ten_l2
xload4 load nload vss vss nfet_ten_l2
xload5 load nload vss vss nfet_ten_l2
xload6 load nload vss vss nfet_ten_l2
xload7 load nload vss vss nfet_ten_l2
xload8 load nload vss vss nfet_ten_l2
xload9 load nload vss vss nfet_ten_l2
xload10 load nload vss vss nfet_ten_l2
xload11 load nload vss vss nfet_ten_l2
xload12 load nload vss vss nfet_ten_l2
xload13 load nload vss vss nfet_ten_l2
xload14 load nload vss vss nfet_ten_l2
xload15 load nload vss vss nfet_ten_l2
xload16 load nload vss vss nfet_ten_l2
xload17 load nload vss vss nfet_ten_l2
xload18 load nload vss vss nfet_ten_l2
xload19 load nload vss vss nfet_ten_l2
.ends
