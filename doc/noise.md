# Noise study of the channel

The channel is a charge-sensitive preamplifier (CSA) with a CR-RC shaper and a class-AB output stage, built for cathode strips of 20 to 50 pF. This study chooses its input device and its values at 50 pF, 100 ns and 2 mA before anything of it is drawn. Its evidence is the ENC estimate of `wacstriptile size csa` from the device tables in data/, and `.noise` and transient runs of transistor-level study benches in tb/study. A study bench may hold ideal elements, such as the detector, the 10 uA bias source or a resistor, and says which. No signed-off cell holds one.

## Design

    IN -> CSA -> csa_out -> source follower -> Cpz || Rpz -> Rin -> A1 (Rs || Cs) -> sout -> output stage -> OUT

The input FET is a pfet_g5v0d10v5 of 200 fingers of 10/0.5 um with its source and bulk on VDD, under a PMOS cascode, with a cascoded NMOS load mirrored 1:200 from the bias through an RC filter at its gate. Cf and Rf close the loop from csa_out to IN. An NMOS source follower buffers csa_out, so that the pole-zero network does not load the CSA's output. The pole-zero network Cpz || Rpz cancels the CSA's tail (Rpz Cpz = Rf Cf), and with Rin it forms the CR. A1 is an inverting lossy integrator whose feedback Rs || Cs forms the RC and sets the charge gain. The output stage is a unity-gain class-AB follower with common-source output devices, on a 0.6 V baseline.

A positive charge at IN drives csa_out down by Q/Cf (0.36 V at 360 fC), and sout and OUT rise by the shaped pulse, up to 2.15 V above the baseline. A first topology put the RC after A1 as a passive network. The stages study found that it asks sout to swing e times the output pulse, 4.3 to 4.7 V for 2.15 V at OUT, beyond the 3.3 V supply (A1 reaches 3.08 V at ss). The CR therefore comes first at low swing, and A1 integrates with gain. The CSA study ran its core with the first topology's ideal shaper, which does not change the input device's noise or the load's.

## Results
Three sets of study benches give the figures. Each prints `name = value` lines from one make target, run from the project's root, with one ngspice thread and seed 1 in a run folder per bench under build/study. Their reports sit beside the benches in tb/study and give every figure with the command that made it.

| target | report | what it runs | ideal parts |
|---|---|---|---|
| `make study-csa` | CSA noise study | the CSA core at transistor level in the first topology, with each input device over W and L | detector, test capacitor, Cf, Rf, pole-zero parts, shaper, cascode gate voltages, 10 uA bias |
| `make study-stages` | Stages after the preamplifier and the channel's current budget | A1, the output stage, A1's reference and the bias mirrors at transistor level | signal sources, passives, 10 uA bias |
| `make study-channel` | Whole-channel study in the second topology | the whole channel at transistor level, bias from IBIAS through kit-device mirrors | supply, 10 uA sink, detector, test charge, 10 pF load, resistors, the signal capacitors |

The ENC of a run is the rms output noise from 1 kHz to 1 GHz over the charge gain measured at 144 fC on the same deck, over q. The study runs take resistors as ideal parts of the same value, because the kit's xhigh_po model has no thermal noise under ngspice (see Kit models below), and at ss and ff they scale them by the ratios in data/passives.csv.

### Input device

The CSA core was run with each device at 50 pF, 2 mA and an ideal load gate (`make study-csa`, runs input_DEVICE_W_L, figures enc_e and its parts).

| device | W (um) | L (um) | ENC (e-) | white (e-) | 1/f (e-) | load (e-) | IN and csa_out (V) |
|---|---|---|---|---|---|---|---|
| pfet_g5v0d10v5 | 2000 | 0.5 | 838 | 588 | 377 | 404 | 2.234 |
| pfet_g5v0d10v5 | 3000 | 0.5 | 766 | 556 | 299 | 370 | 2.266 |
| pfet_g5v0d10v5 | 3000 | 1 | 887 | 694 | 209 | 461 | 2.132 |
| nfet_g5v0d10v5 | 2000 | 0.5 | 1388 | 719 | 1151 | 180 | 0.854 |
| nfet_g5v0d10v5 | 3000 | 0.5 | 1227 | 698 | 966 | 177 | 0.830 |
| nfet_g5v0d10v5 | 3000 | 1 | 1124 | 917 | 573 | 210 | 0.884 |

The pfet_g5v0d10v5 is chosen. Its 1/f term is 2.2 to 3.2 times lower than the nfet's at equal size, and its white term is lower too, so its ENC is 0.57 to 0.82 of the nfet's. With the pfet, IN and csa_out sit one VSG below VDD, and the NMOS load cascode keeps 0.52 V of saturation margin after the 0.36 V full-scale swing, where the nfet leaves 0.03 to 0.17 V. The pfet stays linear at 720 fC and recovers from 2.16 pC in 4.7 us, while the nfet clips at 720 fC and takes 14.9 us. The pfet sits in its own n-well with source and bulk on VDD and needs no deep n-well. W = 2000 um is taken over 3000 um because 9 % less noise does not pay for 100 more fingers in the layout and in every transient.

### Chosen design

| part | value |
|---|---|
| input FET | pfet_g5v0d10v5, 200 fingers of W = 10 um, L = 0.5 um, 1.937 mA, gm 23.6 mS |
| input cascode | pfet_g5v0d10v5, 200 fingers of 10/1 um, its gate driven by a PMOS follower |
| load | nfet_g5v0d10v5, 200 units of 2/8 um (gm/Id 2), mirrored 1:200, gate filter 13.27 MOhm and 12.36 pF |
| load cascode | nfet_g5v0d10v5, 40 fingers of 10/0.5 um |
| Cf, Rf | 1 pF, 5 MOhm |
| source follower | nfet_g5v0d10v5, 5 fingers of 10/1 um, 58 uA, gain 0.80, output resistance 1.0 kOhm |
| Cpz, Rpz | 4.495 pF, 1.112 MOhm |
| Rin | 14.29 kOhm |
| shaper R and C (Rs, Cs) | 271.5 kOhm, 0.25 pF, tau = 67.9 ns |

These are the values of the whole-channel study at tt (`make study-channel`, report section Values). A1, the output stage and the bias mirrors are listed in its section Devices.

### ENC by term

The whole-channel study's `.noise` runs give each device group's share (`make study-channel`, runs channel_noise_tt, _ss, _ff and _tt_20p, figures enc_GROUP_e).

| term | tt, 50 pF (e-) | ss, 50 pF (e-) | ff, 50 pF (e-) | tt, 20 pF (e-) |
|---|---|---|---|---|
| input FET, series white | 646 | 647 | 671 | 297 |
| input FET, series 1/f | 381 | 381 | 386 | 172 |
| input cascode | 33 | 31 | 38 | 19 |
| load with its gate filter | 445 | 433 | 474 | 206 |
| Rf | 93 | 107 | 83 | 93 |
| shaper input resistor Rin | 412 | 474 | 366 | 402 |
| Rpz and Rs | 167 | 192 | 150 | 163 |
| source follower | 180 | 210 | 161 | 176 |
| A1 | 485 | 548 | 447 | 474 |
| A1's reference divider | 137 | 161 | 119 | 133 |
| output stage | 1099 | 1293 | 951 | 1073 |
| bias mirrors and line filters | 286 | 287 | 309 | 183 |
| total | 1596 | 1775 | 1493 | 1347 |

The total is 1596 e- at tt against the 3100 e- limit of the enc row. The output stage is the largest term. Its own noise reaches OUT unshaped up to its loop bandwidth near 20 MHz, and without it the channel would give about 1157 e-. Its summing mirrors and sources and its 21 kOhm degeneration resistors carry most of it, and the channel's design is to lower it.

### Load mirror and its filter

Design review finding 1 asked for the load mirror's noise with and without the RC filter at its gate. The CSA study ran the chosen core both ways (`make study-csa`, runs chosen_mirror and chosen_tt, figures enc_load_gate_e, enc_load_mirror_e and enc_e).

| load gate | gate term (e-) | load mirror, load and gate (e-) | ENC (e-) |
|---|---|---|---|
| the diode directly, no filter | 1343 | 1402 | 1583 |
| 13.27 MOhm and 12.36 pF | 30 | 405 | 839 |

With the filter the load mirror's share is 405 e-, under the 500 e- that the finding asks. Without it the diode adds 1343 e-, less than the finding's 4500 e- because this diode is a 2/8 um unit at gm/Id 2, whose 1/gm of about 50 kOhm with the 200 load gates already makes a pole near 450 kHz. In the whole channel the load with its filter gives 445 e-.

### Output stage and range

Design review findings 3 and 18 ask for an output stage with common-source output devices that reaches 2.75 V at ss and 70 C from a 0.6 V baseline. The stages study's class-AB follower has two degenerated input pairs, a folded-cascode summing stage and a floating class-AB control (`make study-stages`, benches output_stage_dc, output_stage_pulse and output_stage_loop).

| figure | tt | ss, 70 C | ff, 0 C |
|---|---|---|---|
| output at 2.75 V in (V) | 2.7492 | 2.7491 | 2.7492 |
| largest DC error, 0.6 to 2.75 V (mV) | 0.81 | 0.89 | 0.78 |
| pulse peak error, 0.1 to 2.15 V pulses (mV) | 1.1 | 4.4 | 1.1 |
| least phase margin with 10 pF (degree) | 53.5 | 55.4 | 52.9 |
| quiescent supply current (uA) | 160 | 155 | 169 |

In the whole channel the 360 fC peak reaches 2.069 V at ss, 2.531 V at ff and 2.590 V at ff on 20 pF, with the baseline at 0.596 to 0.600 V, and the worst deviation from the best-fit line over 0 to 360 fC is 0.34 % (`make study-channel`, runs channel_pulse and channel_lin).

### Current budget

Design review finding 14 makes ss the reference's high corner. The channel's own budget on an ideal 10 uA is 2.5 mA at tt and under 2.6 mA at every corner (`make study-channel`, runs channel_supply_tt, _ss and _ff).

| branch | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| input FET, cascode and load | 1937.0 | 1907.2 | 1963.6 |
| follower, A1 and A1's reference | 197.7 | 196.7 | 199.6 |
| output stage | 159.9 | 155.2 | 168.8 |
| bias, IBIAS included | 92.7 | 92.1 | 93.5 |
| channel | 2387 | 2351 | 2425 |

The bias includes 20.9 uA of two branches that the chosen core does not use, which the channel's cell drops. The reference's own spread at ss comes on top and is the reference's to hold.

### Peaking time

The whole channel's peaking time at 144 fC on 50 pF is 96.92 ns at tt, 123.90 ns at ss and 76.09 ns at ff, 1.1 ns inside the 75 to 125 ns window at each end (`make study-channel`, runs channel_pulse). The margin is small because the kit's passives spread the RC product from 0.729 of tt at ff to 1.330 at ss with the 5 um MIM unit (data/passives.csv), a range of 1.82 against the window's 1.67, and only the amplifiers' delays, 26.6 to 33.6 ns, make room. On a 20 pF strip the CSA rises faster, and tp at ff is 71.35 ns, 3.65 ns under 75 ns. tp at ss on 50 pF and at ff on 20 pF lie 52.5 ns apart against a window of 50 ns, so no tau holds both. The spread has to shrink first, through a MIM unit whose corner ratio is narrower (a larger plate moves less with the model's edge term) or a smaller delay spread, or a trim. The channel's tp_20pf row is expected to miss at ff until then.

### Kit models

The xhigh_po model of the kit's combined library writes its body as a resistor whose value depends on its own voltage. Under ngspice such a resistor has no temperature coefficient and no thermal noise. A 0.35 by 50 um stripe reads 368.6 kOhm at both 27 C and 70 C, and gives 1.93 nV/rtHz against 78.2 nV/rtHz for an ideal resistor of its value (`make study-csa`, runs passives_CORNER). The res corners move it by 15 %, and the MIM's corners move a 5 um plate by 15.7 % and a 35 um plate by 12 %. A channel bench with kit resistors would therefore read its ENC low by the resistors' terms, about 470 e- in quadrature at tt from Rf, Rin, Rpz, Rs and A1's reference.

## Rust estimate

`wacstriptile size csa --cdet 50p --tp 100n --ibias 1.937m --fingers 200` estimates the ENC of the same input device at the whole-channel study's branch current. It sizes tau to 67.87 ns, against the study's 67.875 ns, with Cpz of 3.662 pF and Rin of 17.28 kOhm where the study chose 4.495 pF and 14.29 kOhm.

| term | estimate, tt (e-) | `.noise`, tt (e-) |
|---|---|---|
| series white | 747 | 646 |
| series 1/f | 390 | 381 |
| Rf | 90 | 93 |
| load with its gate filter | 486 | 445 |
| shaper input resistor, Rpz and Rs | 506 | 445 |
| shaper amplifier | 558 | 485 |
| source follower, A1's reference, bias mirrors, input cascode | not estimated | 366 |
| output stage | not estimated | 1099 |
| total | 1234 | 1596 |

The estimate over the `.noise` ENC is 0.773 at tt, inside the 0.5 to 2 of the enc_estimate row. It is 0.727 at ss (1290 e- against 1775 e-) and 0.830 at ff (1239 e- against 1493 e-), from the same command with `--corner ss` and `--corner ff`. The terms that the estimate carries agree with their `.noise` shares within 16 %, and the gap is the output stage's wideband noise and the bias, which the estimate leaves out. Without the output stage the `.noise` ENC would be about 1157 e-, and the estimate reads 1.07 of it.

With its own choice of width, `wacstriptile size csa --cdet 50p --tp 100n --ibias 2m --json` takes 300 fingers and gives 1158 e- in all: 693 e- series white, 310 e- series 1/f, 90 e- Rf, 438 e- load, 506 e- shaper input resistor, 556 e- shaper amplifier.
