.model nch nmos level=1

.subckt load_row d g s
mfinger_1 d g s 0 nch w=10u l=1u
mfinger_2 s g d 0 nch w=10u l=1u
.ends load_row

.subckt diode_row d s
xfinger_1 d d s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends diode_row

.subckt mixed_row a b
xfinger_1 a g b 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xfinger_2 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends mixed_row

.subckt csa in out ibias vdd vss
xload_cascode csa_out gcl n2 load_row
Mextra Csa_Out gx vss vss nch w = 10u l = 1u
gmodel vss csa_out in vss 1m
xswapped n4 gcl csa_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xdiode csa_out vdd diode_row
xmixed csa_out n3 mixed_row
xrf csa_out in sky130_fd_pr__res_xhigh_po_0p35 l=10
xcf csa_out in carray_mim_4
gsense vss sf csa_out vss 1m
.ends csa
