.subckt half_row d g s
xfinger_1 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
rleak d s 1meg
.ends half_row

.subckt csa in out ibias vdd vss
xfirst csa_out gx vss half_row
xsecond csa_out gy vss half_row
cf csa_out in 1p
.ends csa
