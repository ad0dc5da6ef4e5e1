* The loop of two_pole.spice in the channel's four stages. The input row copies IN onto n1, the
* cascode row's transconductance drives csa_out, and the load cascode row adds a drain of no current.
.subckt test_input D0 S G B
efinger D0 B G B 1
.ends test_input

.subckt test_cascode D0 S G B
gfinger D0 B S B 10m
.ends test_cascode

.subckt test_load_cascode D0 S G B
gfinger D0 S G B 0
.ends test_load_cascode

.subckt test_load D0 S G B
rfinger D0 S 1meg
.ends test_load

.subckt test_cf C0 C1
c0 C0 C1 1p
.ends test_cf

* Rf of 10 GOhm in two units on side A, and 2 MOhm on side B
.subckt test_feedback_r A1 A2 B1 B2 SUB
r1 A1 A_1 5g
r2 A_1 A2 5g
r3 B1 B_1 1meg
r4 B_1 B2 1meg
.ends test_feedback_r

.subckt csa_pre IN csa_out sf_out x gl gci gcl VDD VSS
xinput n1 VDD IN VSS test_input
xcascode csa_out n1 gci VSS test_cascode
xload_cascode csa_out n2 gcl VSS test_load_cascode
xload n2 VSS gl VSS test_load
* the amplifier's output resistance and capacitance
rout csa_out VSS 100k
cout csa_out VSS 16p
* the feedback returns from the follower's output, a unity copy of the second stage
xcf IN sf_out test_cf
xfeedback_r sf_out IN x VSS VSS test_feedback_r
.ends csa_pre

.subckt csa_shaper csa_out sf_out x sout IBIAS nbias_csa VDD VSS
gstage VSS y csa_out VSS 1m
r2 y VSS 10k
c2 y VSS 0.5p
gfollower VSS sf_out y VSS 1
rfollower sf_out VSS 1
gshaper VSS sout y VSS 1m
rshaper sout VSS 1k
.ends csa_shaper

.subckt csa_buffer sout OUT IBIAS nbias VDD VSS
goutput VSS OUT sout VSS 1m
routput OUT VSS 1k
.ends csa_buffer

.subckt csa_bias IBIAS nbias nbias_csa gl gci gcl VDD VSS
rbias IBIAS VSS 10k
rsupply VDD VSS 1meg
rfilter IBIAS filtered 1meg
cfilter filtered VSS 1p
rnbias nbias VSS 1meg
rnbias_csa nbias_csa VSS 1meg
rgl gl VSS 1meg
rgci gci VSS 1meg
rgcl gcl VSS 1meg
.ends csa_bias

.subckt csa IN OUT IBIAS VDD VSS
xpre IN csa_out sf_out x gl gci gcl VDD VSS csa_pre
xshaper csa_out sf_out x sout IBIAS nbias_csa VDD VSS csa_shaper
xbuffer sout OUT IBIAS nbias VDD VSS csa_buffer
xbias IBIAS nbias nbias_csa gl gci gcl VDD VSS csa_bias
.ends csa
