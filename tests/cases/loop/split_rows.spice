.subckt finger d g s b
xdevice d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends finger

.subckt cascode_row d g s b
xfinger_1 d g s b finger
xfinger_2 d g s b finger
.ends cascode_row

.subckt follower_row g d s
xfinger_1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends follower_row

.subckt csa IN OUT IBIAS VDD VSS
* input cascode row
xcascode CSA_OUT gci
* drains of the cascode row
+ n1 VDD cascode_row
cf csa_out IN 1p $ feedback capacitor
xfollower csa_out vdd sf_out follower_row
xload n2 gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends csa
