* stages.spice as an extracted netlist: flat, with each net x1/n of the schematic named x1_n
.subckt csa IN OUT IBIAS VDD VSS
e0 xpre_n1 VSS IN VSS 1
g1 csa_out VSS xpre_n1 VSS 10m
g2 csa_out xpre_n2 gcl VSS 0
r3 xpre_n2 VSS 1meg
r4 csa_out VSS 100k
c5 csa_out VSS 16p
c6 IN sf_out 1p
r7 sf_out xpre_xfeedback_r_a_1 5g
r8 xpre_xfeedback_r_a_1 IN 5g
r9 x xpre_xfeedback_r_b_1 1meg
r10 xpre_xfeedback_r_b_1 VSS 1meg
g11 VSS xshaper_y csa_out VSS 1m
r12 xshaper_y VSS 10k
c13 xshaper_y VSS 0.5p
g14 VSS sf_out xshaper_y VSS 1
r15 sf_out VSS 1
g16 VSS sout xshaper_y VSS 1m
r17 sout VSS 1k
g18 VSS OUT sout VSS 1m
r19 OUT VSS 1k
r20 IBIAS VSS 10k
r21 VDD VSS 1meg
r22 IBIAS xbias_filtered 1meg
c23 xbias_filtered VSS 1p
r24 nbias VSS 1meg
r25 nbias_csa VSS 1meg
r26 gl VSS 1meg
r27 gci VSS 1meg
r28 gcl VSS 1meg
.ends csa
