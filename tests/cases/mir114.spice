* mir114 from wacstriptile 0.1.0
.subckt mir114 D0 D1 D2 S B
xm0 D1 S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm1 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm2 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm3 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm4 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm5 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm6 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm7 D0 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm8 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm9 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm10 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm11 D2 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm12 D1 D0 S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
xm13 D1 S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
