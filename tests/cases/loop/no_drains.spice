.subckt csa in out ibias vdd vss
cf csa_out in 1p
rf csa_out in 5meg
xfollower_1 vdd csa_out sf_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends csa
