.subckt csa in out ibias vdd vss
xcascode_1 amp_out gci n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
cf amp_out in 1p
.ends csa
