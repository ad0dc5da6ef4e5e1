.subckt csa in out ibias vdd vss
* inverting amplifier into csa_out
gamp csa_out vss in vss 10m
r1 csa_out vss 100k
c1 csa_out vss 16p
* second stage
gstage vss y csa_out vss 1m
r2 y vss 10k
c2 y vss 0.5p
* unity buffer into the feedback and to the output
gbuffer vss z y vss 1
rbuffer z vss 1
cf z in 1p
* Rf of 10 GOhm holds IN at DC and puts its zero at 16 Hz, which leaves 0.05 degrees at the crossover.
rf z in 10g
* A leak at IN makes the feedback a high-pass, so the loop gain rises through unity near 16 kHz.
rleak in vss 1k
goutput vss out y vss 1m
routput out vss 1k
rbias ibias vss 10k
rsupply vdd vss 1meg
.ends csa
