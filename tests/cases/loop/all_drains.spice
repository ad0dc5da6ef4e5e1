.subckt csa in out ibias vdd vss
xcascode_1 csa_out gci n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xload_cascode_1 csa_out gcl n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends csa
