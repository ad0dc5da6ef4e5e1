# Noise study of the channel

The channel is a charge-sensitive preamplifier (CSA) with a CR-RC shaper and a class-AB output stage, built for cathode strips of 20 to 50 pF. This study chooses its input device and its values at 50 pF, 100 ns and 2 mA before anything of it is drawn. Its evidence is the ENC estimate of `wacstriptile size csa` from the device tables in data/, and `.noise` and transient runs of transistor-level study benches in tb/study. A study bench may hold ideal elements, such as the detector, the 10 uA bias source or a resistor, and says which. No signed-off cell holds one.

## Design

    IN -> CSA -> csa_out -> source follower -> Cpz || Rpz -> Rin -> A1 (Rs || Cs) -> sout -> output stage -> OUT

The input FET is a pfet_g5v0d10v5 of 200 fingers of 10/0.5 um with its source and bulk on VDD, under a PMOS cascode, with a cascoded NMOS load mirrored 1:200 from the bias through an RC filter at its gate. Cf and Rf close the loop from csa_out to IN. An NMOS source follower buffers csa_out, so that the pole-zero network does not load the CSA's output. The pole-zero network Cpz || Rpz cancels the CSA's tail (Rpz Cpz = Rf Cf), and with Rin it forms the CR. A1 is an inverting lossy integrator whose feedback Rs || Cs forms the RC and sets the charge gain. The output stage is a unity-gain class-AB follower with common-source output devices, on a 0.6 V baseline.

A positive charge at IN drives csa_out down by Q/Cf (0.36 V at 360 fC), and sout and OUT rise by the shaped pulse, up to 2.15 V above the baseline. The first version of the plan put the RC after A1 as a passive network. The stages study found that this asks sout to swing e times the output pulse, 4.3 to 4.7 V for 2.15 V at OUT, beyond the 3.3 V supply (A1 reaches 3.08 V at ss). The CR therefore comes first at low swing and A1 integrates with gain.

## Results
