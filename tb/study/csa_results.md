# CSA noise study

The study compares the two 5 V input devices of the charge-sensitive preamplifier, sizes the chosen one, and measures the noise of each part of the channel's front end with ngspice. The CSA core is transistor-level with the kit's models. The detector, the test capacitor, Cf, Rf, the pole-zero parts and the shaper are ideal, as are the cascode gate voltages and the 10 uA bias.

## Benches

`tb/study/study.py deck` writes each run's `run.spice`: the corner file of `tb/corners.mk`, the parameters, and the CSA core with one kit instance line per finger or unit. The benches include it from the run folder `build/study/RUN`.

| bench | what it runs |
|---|---|
| tb/study/csa_noise.sp | operating point, `.noise` of OUT from 1 kHz to 1 GHz at 25 points a decade with each device's part, and a transient with a 144 mV step of 1 ns through the 1 pF test capacitor (144 fC) |
| tb/study/csa_loop.sp | AC at 1.6 MHz with the loop opened by a 1 MH inductor in Rf's place and the drive through 1 F into IN, while Rf, Cf and the pole-zero load the output to AC ground |
| tb/study/csa_overload.sp | transients of 40 us at 144, 360, 720 and 2160 fC |
| tb/study/passives.sp | one xhigh_po stripe (0.35 by 50 um) and one MIM plate (35 by 35 um) at a corner |

ENC is the rms output noise over the measured charge gain over q. The gain is the peak of OUT above its baseline over 144 fC, and tp runs from the step's midpoint to that peak. The shaper is the channel's topology with an ideal amplifier A1 (VCVS, gain 1e6): Cpz parallel to Rpz into A1's virtual ground, Rs parallel to Cs around A1, and R2 = Rs, C2 = Cs as the RC to OUT, with tau = Rs Cs = 90 ns at tt. At ss and ff the ideal resistors and capacitors are scaled by the stripe's and the plate's ratio to tt from passives.sp. Every run uses one thread and seed 1.

`make -f tb/study/study.mk -j6 study-csa` runs everything (about 4 minutes on 6 cores) and prints `RUN.DECK.name = value` lines. One figure comes from `make -f tb/study/study.mk build/study/RUN/DECK.txt`, with DECK one of noise, loop and overload.

## 1. Input device

Both devices carry the branch current of a 1:200 mirror of the 10 uA diode, 1.986 mA with the pfet and 1.983 mA with the nfet (2 mA less the mirror's drain-voltage error). The load's gate is an ideal bias here (the diode's voltage through a noiseless 1 s RC), so the load mirror adds no gate noise. Cdet is 50 pF.

| device | W (um) | L (um) | fingers | ENC (e-) | M1 white (e-) | M1 1/f (e-) | load M3 (e-) | gm1 (mS) | gm/Id | IN = csa_out (V) | cascode margin after 0.36 V (V) | A at 1.6 MHz | gain (mV/fC) | tp (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pfet | 1000 | 0.5 | 100 | 1042 | 659 | 584 | 508 | 18.1 | 9.1 | 2.168 | 0.46 | 1201 | 4.637 | 110.8 |
| pfet | 1000 | 1 | 100 | 1179 | 803 | 428 | 714 | 12.3 | 6.2 | 1.998 | 0.29 | 1746 | 4.570 | 121.8 |
| pfet | 2000 | 0.5 | 200 | 838 | 588 | 377 | 404 | 23.9 | 12.0 | 2.234 | 0.52 | 1352 | 4.683 | 105.6 |
| pfet | 2000 | 1 | 200 | 962 | 726 | 267 | 525 | 18.0 | 9.1 | 2.091 | 0.38 | 2586 | 4.705 | 112.2 |
| pfet | 3000 | 0.5 | 300 | 766 | 556 | 299 | 370 | 27.0 | 13.6 | 2.266 | 0.55 | 1388 | 4.681 | 104.1 |
| pfet | 3000 | 1 | 300 | 887 | 694 | 209 | 461 | 21.6 | 10.9 | 2.132 | 0.42 | 3067 | 4.734 | 108.6 |
| nfet | 1000 | 0.5 | 100 | 1823 | 782 | 1618 | 202 | 27.6 | 13.9 | 0.900 | 0.10 | 2394 | 4.759 | 103.7 |
| nfet | 1000 | 1 | 100 | 1434 | 1015 | 948 | 277 | 19.2 | 9.7 | 0.976 | 0.17 | 3801 | 4.753 | 110.2 |
| nfet | 2000 | 0.5 | 200 | 1388 | 719 | 1151 | 180 | 32.5 | 16.4 | 0.854 | 0.05 | 2411 | 4.749 | 101.6 |
| nfet | 2000 | 1 | 200 | 1203 | 941 | 680 | 225 | 25.4 | 12.8 | 0.914 | 0.11 | 5337 | 4.794 | 105.6 |
| nfet | 3000 | 0.5 | 300 | 1227 | 698 | 966 | 177 | 34.4 | 17.4 | 0.830 | 0.03 | 2318 | 4.724 | 101.6 |
| nfet | 3000 | 1 | 300 | 1124 | 917 | 573 | 210 | 28.8 | 14.5 | 0.884 | 0.08 | 6117 | 4.792 | 104.2 |

Command: `make -f tb/study/study.mk build/study/input_DEVICE_W_L/noise.txt build/study/input_DEVICE_W_L/loop.txt`, for example `build/study/input_pfet_2000_0p5/noise.txt` (L written 0p5 or 1). The load M3 column is the load device's white and 1/f parts together. The cascode margin is VDS - Vdsat of the cascode whose VDS shrinks as csa_out falls (M4 with the pfet, M2 with the nfet), less 0.36 V.

The pfet's core is the chosen one below. The nfet's core mirrors it: M1 with bulk on its source (ground), an nfet cascode M2 of 200 fingers of 10/1 um with its gate at 1.35 V, and a PMOS load of 200 units of 5/8 um (gm/Id 1.76) under a PMOS cascode of 40 fingers of 10/0.5 um with its gate at 0.8 V.

| overload run | 144 fC gain (mV/fC) | 360 fC | 720 fC | 2160 fC | csa_out swing at 720 fC (V) | recovery to 17 mV after 2160 fC (us) |
|---|---|---|---|---|---|---|
| pfet 2000/0.5, ideal load gate | 4.683 | 4.704 | 4.724 | 3.776 | 0.688 | 4.34 |
| pfet 2000/0.5, chosen design | 4.671 | 4.692 | 4.709 | 3.663 | 0.686 | 4.73 |
| nfet 2000/0.5, ideal load gate | 4.749 | 4.621 | 3.585 | 1.690 | 0.519 | 14.91 |

Command: `make -f tb/study/study.mk build/study/RUN/overload.txt` with RUN input_pfet_2000_0p5, chosen_tt and input_nfet_2000_0p5. Recovery is the last time OUT is 17 mV (1 % of 1.7 V) from its baseline, measured from the step. The shaper here is ideal and doesn't clip.

The pfet is chosen, for these reasons.

- Noise. At equal W and L the pfet's ENC is 0.57 to 0.82 of the nfet's. Its 1/f term is 2.2 to 3.2 times lower (377 against 1151 e- at 2000/0.5 um, about nine times in power), as the note "Noise of the 5 V devices, as seen on this kit" expects. Its white term is lower too at every size (588 against 719 e- at 2000/0.5 um), though its gm is lower. The nfet's advantage is its quieter PMOS load (180 against 404 e-), which doesn't make up for its 1/f noise.
- DC level. With the pfet, IN and csa_out sit at 2.23 V, one VSG (1.07 V) below VDD. With the nfet they sit at 0.85 V, one VGS above ground.
- Headroom. A positive charge drives csa_out down. With the pfet the NMOS cascode keeps 0.52 V above saturation after the 0.36 V full-scale swing. With the nfet, csa_out starts only one VGS above ground and has to keep M1 and M2 saturated below it, so 0.03 to 0.17 V are left, and any shift of VGS at a corner takes them.
- Overload. The pfet's csa_out can fall 0.88 V from its DC level before M4 leaves saturation, so 720 fC still gives the 144 fC gain within 0.8 %, and the output is back within 1 % of full scale 4.7 us after 2.16 pC. The nfet clips at 720 fC (gain 25 % low) and takes 14.9 us after 2.16 pC, beyond the 10 us stretch row.
- Well. The pfet sits in an n-well with source and bulk on VDD, so no further isolation is needed. The nfet needs a deep n-well to keep its bulk on its source apart from the substrate. Its area, spacing rules and well capacitance were not simulated.

W = 2000 um and L = 0.5 um are chosen over 3000 um (766 e-) because the 9 % lower ENC does not pay for 100 more fingers in the layout and in every transient. L = 1 um lowers the 1/f term but raises the white term and the load's referred noise more, since gm falls.

## 2. Chosen design

| part | value |
|---|---|
| input M1 | pfet_g5v0d10v5, 200 fingers of W = 10 um, L = 0.5 um (W = 2000 um), source and bulk on VDD |
| cascode M2 | pfet_g5v0d10v5, 200 fingers of 10/1 um, bulk on VDD, gate at 1.40 V (ideal) |
| load M3 | nfet_g5v0d10v5, 200 units of W = 2 um, L = 8 um (400/8 um), gm/Id 1.98, gm 3.92 mS |
| bias diode | one unit of 2/8 um at 10 uA, so the load is a 1:200 mirror |
| load cascode M4 | nfet_g5v0d10v5, 40 fingers of 10/0.5 um, gate at 2.40 V (ideal) |
| gate filter | 36 xhigh_po stripes of 0.35 by 50 um in series (13.27 MOhm), 5 MIM plates of 35 by 35 um (12.36 pF), corner 971 Hz |
| Cf, Rf | 1 pF, 5 MOhm (Rf Cf = 5 us) |
| Cpz, Rpz | 4 pF, 1.25 MOhm |
| Rs = R2, Cs = C2 | 301.5 kOhm, 0.2985 pF (Cpz/Cs = 13.4, tau = 90 ns) |
| IN, csa_out | 2.234 V |
| M1 drain, load drain, load gate | 2.763 V, 1.222 V, 1.766 V |
| input branch | 1.986 mA, gm1 23.9 mS, gm/Id 12.0 |
| saturation margins VDS - Vdsat of M1, M2, M3, M4 | 0.41, 0.32, 0.50, 0.88 V |

Cpz/Cs = 13.4 instead of the design sheet's 12.8 makes up for the charge lost to the CSA's rise and finite gain (k = 0.95), so the gain is 4.67 mV/fC. With the ideal shaper of tau = 90 ns, tp is 105.6 ns at 50 pF and 96.8 ns at 20 pF. The CSA thus adds about 16 ns at 50 pF and 7 ns at 20 pF before A1's delay and the output stage.

ENC terms at tt, 50 pF, from the `.noise` parts of each device. The filter here is ideal parts of the kit filter's value, since the kit's xhigh_po body has no thermal noise in ngspice (see Kit models in ngspice).

| term | devices | ENC (e-) | design sheet formula (e-) |
|---|---|---|---|
| series white, input FET | M1 channel, gate and bulk resistances | 588 | |
| series 1/f, input FET | M1 flicker | 377 | |
| input cascode | M2 | 29 | |
| load current source, white | M3 | 391 | |
| load current source, 1/f | M3 | 102 | |
| load cascode | M4 | 10 | |
| load gate | bias diode and filter resistor | 30 | |
| Rf | Rf | 104 | 104 |
| shaper input resistors | Rpz and Rs | 124 | 118 |
| shaper RC resistor | R2 | 157 | 157 (kT/C2 at OUT) |
| total | root sum of squares, equal to onoise_total | 839 | |

Command: `make -f tb/study/study.mk build/study/chosen_tt/noise.txt` (figures enc_e, enc_m1_white_e, enc_m1_flicker_e, enc_m2_e, enc_m3_white_e, enc_m3_flicker_e, enc_m4_e, enc_load_gate_e, enc_rf_e, enc_rpz_rs_e, enc_r2_e). The formula column is the design sheet's term evaluated with the bench's values. The total is 839 e- against 3100 e-, under the 1500 e- aim. The RC's resistor R2 adds 157 e-, a term the design sheet's list lacks. Its noise at OUT is kT/C2, so it falls only with a larger Cs.

## 3. Load mirror

| run | load gate | gate term (e-) | M3 (e-) | load mirror, M3 and gate (e-) | ENC (e-) | A at 1.6 MHz |
|---|---|---|---|---|---|---|
| input_pfet_2000_0p5 | ideal bias | 0 | 404 | 404 | 838 | 1352 |
| chosen_mirror | diode directly, no filter | 1343 | 403 | 1402 | 1583 | 1163 |
| chosen_tt | ideal 13.27 MOhm and 12.36 pF | 30 | 404 | 405 | 839 | 1270 |
| chosen_tt_kit | 36 xhigh_po stripes and 5 MIM plates | 2.7 | 404 | 404 | 838 | 1270 |

Command: `make -f tb/study/study.mk build/study/RUN/noise.txt build/study/RUN/loop.txt` (figures enc_load_gate_e, enc_load_mirror_e, enc_e, a_band). The load mirror ends at 405 e-, under 500 e-. Without the filter, the diode's noise gives 1343 e- and the ENC 1583 e-. That is less than the 4500 e- of design review finding 1, which had a PMOS diode of 4/1 um. Here the diode is a 2/8 um unit at gm/Id 2, and its 1/gm of about 50 kOhm with the 200 load gates (about 7 pF) makes a pole near 450 kHz that already filters it. The kit filter's run agrees with the ideal one in DC level and gain, and its gate term is low only because the xhigh_po body is noiseless in ngspice. Its 2.7 e- come from the stripes' heads and the diode.

## 4. Open-loop gain

A is gm over Gout at 1.6 MHz. The output admittance Yout comes from an AC current into csa_out with IN held, Gout is its real part, and gm is |v(csa_out)/v(in)| times |Yout| with the drive at IN. Cin is the amplifier's input capacitance from the drive current less Cdet and the test capacitor. The charge fraction is A Cf / (Ctot + A Cf) with Ctot = Cdet + Cin + Cf + Ctest.

| run | A | Gout (uS) | gm in band (mS) | A at 10 kHz | Cin (pF) | fraction at 20 pF | fraction at 50 pF |
|---|---|---|---|---|---|---|---|
| input_pfet_2000_0p5 (ideal gate) | 1352 | 16.9 | 22.9 | 1352 | 3.29 | 0.982 | 0.961 |
| chosen_mirror (no filter) | 1163 | 19.7 | 22.9 | 1352 | 3.36 | 0.979 | 0.955 |
| chosen_tt (filter) | 1270 | 18.0 | 22.9 | 1270 | 3.32 | 0.980 | 0.958 |
| chosen_ss | 1114 | 18.8 | 20.9 | 1114 | 3.20 | 0.980 | 0.958 |
| chosen_ff | 1255 | 19.4 | 24.4 | 1255 | 3.66 | 0.978 | 0.952 |

The input cascode M2 sets A. Smaller ones, each with the ideal load gate at tt:

| run | M2 | A | Gout (uS) | gm in band (mS) | M1 VDS - Vdsat (V) | ENC (e-) |
|---|---|---|---|---|---|---|
| cascode_100_0p5 | 100 fingers of 10/0.5 um | 571 | 40.5 | 23.1 | 0.49 | 839 |
| cascode_100_1 | 100 fingers of 10/1 um | 928 | 23.9 | 22.2 | 0.33 | 851 |
| cascode_100_2 | 100 fingers of 10/2 um | 1322 | 15.4 | 20.4 | 0.19 | 878 |
| input_pfet_2000_0p5 | 200 fingers of 10/1 um (chosen) | 1352 | 16.9 | 22.9 | 0.41 | 838 |

Command: `make -f tb/study/study.mk build/study/RUN/loop.txt build/study/RUN/noise.txt` (figures a_band, gout_us, gm_band_ms, vgain_10k, cin_amp_pf, fraction20, fraction50, sat1_v, enc_e). A is at least 1000 at every corner (1114 at ss), as design review finding 15 asks. M2 of 100 fingers of 10/2 um reaches the same A, but its larger VSG leaves M1 0.19 V of margin and its lower gm2 loses more of M1's current to M1's own gds. The magnitude |v(csa_out)/v(in)| at 1.6 MHz is 369 at tt, since Cout's admittance there exceeds Gout. Only the real part takes charge from Cf.

## 5. Corners and 20 pF

| run | corner | Cdet (pF) | ENC (e-) | M1 white | M1 1/f | M3 | load gate | Rf | Rpz, Rs | R2 | gain (mV/fC) | tp (ns) | RC (ns) | A |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen_tt | tt 27 C | 50 | 839 | 588 | 377 | 404 | 30 | 104 | 124 | 157 | 4.671 | 105.6 | 90.0 | 1270 |
| chosen_ss | ss 70 C | 50 | 852 | 599 | 379 | 396 | 30 | 117 | 140 | 178 | 4.180 | 132.6 | 116.0 | 1114 |
| chosen_ff | ff 0 C | 50 | 854 | 600 | 379 | 426 | 30 | 93 | 113 | 143 | 5.207 | 83.1 | 67.7 | 1255 |
| chosen_tt_20p | tt 27 C | 20 | 441 | 280 | 171 | 194 | 14 | 103 | 120 | 153 | 4.813 | 96.8 | 90.0 | 1270 |

Command: `make -f tb/study/study.mk build/study/RUN/noise.txt build/study/RUN/loop.txt`. The gain follows Cf (1.121 of tt at ss, 0.885 at ff), since Cpz/Cs cancels. The load mirror stays under 500 e- (397 e- at ss, 427 e- at ff). At 20 pF, Rf and the shaper's resistors make a quarter of the ENC squared.

## Kit models in ngspice

passives.sp gives these figures for one xhigh_po stripe of 0.35 by 50 um and one MIM plate of 35 by 35 um (`make -f tb/study/study.mk build/study/passives_CORNER/passives.txt`).

| corner | stripe (kOhm) | stripe at 70 C (kOhm) | plate (pF) | stripe noise at 1 kHz (nV/rtHz) | ideal resistor of that value (nV/rtHz) |
|---|---|---|---|---|---|
| tt 27 C | 368.6 | 368.6 | 2.471 | 1.93 | 78.2 |
| ss 70 C | 423.9 | 423.9 | 2.770 | 2.13 | 89.6 |
| ff 0 C | 313.3 | 313.3 | 2.187 | 1.72 | 68.8 |

The RC is therefore 1.289 of tt at ss and 0.752 at ff, not the 1.14 and 0.84 of the architecture's Channel section. Two properties of the combined library's xhigh_po under ngspice cause this and affect the channel.

- No temperature coefficient. The body's resistance depends on its own voltage, and ngspice drops the model's tc1 from such a resistor, so the stripe reads the same at 70 C. The ss corner then carries the +15 % sheet resistance of the kit's res high parameters in full. The skywater-pdk issue "ngspice does not apply tc1, tc2 to resistors with equation for r" describes it.
- No thermal noise. The body is a behavioural resistor, which has no noise in ngspice, and only the heads are heard. A `.noise` run with Rf, Rpz, Rs and R2 as xhigh_po arrays would leave out 104, 124 and 157 e- of the 839 e- above.

## Not run

Phase margin, the real cascode and load bias circuits, A1 and the output stage at transistor level, mismatch samples, and the extracted view were not run. The nfet's deep n-well was not modelled. The ss and ff runs use the ideal filter scaled to the corner, and the kit filter ran at tt only.
