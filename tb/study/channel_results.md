# Whole-channel study in the second topology

This study puts the whole channel together at transistor level in the second topology of the
channel's design sheet and measures noise, pulse, linearity, supply current and the CSA loop at
tt (27 C), ss (70 C, res and cap high) and ff (0 C, res and cap low), with Cdet of 50 pF and of
20 pF. The CSA core is the noise study's chosen one, A1, its feedback network and the output
stage are those of the stages study, and the bias comes from the 10 uA drawn out of IBIAS through
kit-device mirrors. The supply, the 10 uA sink, the detector, the test charge, the 10 pF load and
the passives are ideal.

## Design

    IN -> CSA core (M1, M2, M4, M3; Cf || Rf) -> csa_out -> NMOS follower -> sf_out
       -> Cpz || Rpz -> x -> Rin -> sin (A1, Rs || Cs) -> sout -> output stage -> OUT

### Values

The values at tt are these. At ss and ff the ideal resistors take the xhigh_po stripe's ratio and
Cf, Cpz and Cs the 5 um MIM unit's ratio from data/passives.csv (res 1.14989 and 0.850043, cap
1.15652 and 0.857468), since the signal capacitors are arrays of that unit. The bias filters and
decoupling capacitors are kit MIM plates, which carry their own corner.

| part | value at tt |
|---|---|
| Cf, Rf | 1 pF, 5 MOhm (Rf Cf = 5 us) |
| Cs | 0.25 pF |
| Rs | 271.5 kOhm (tau = Rs Cs = 67.875 ns) |
| Cpz | 4.495 pF |
| Rpz | Rf Cf / Cpz = 1.112347 MOhm |
| Rin | 14.29 kOhm |
| follower output resistance r_sf, gain g_sf | 1017 Ohm, 0.797 (measured, tt) |
| CR time constant Cpz ((Rin + r_sf) \|\| Rpz) | 67.872 ns |
| A1's reference divider | 8.2 MOhm from VDD, 2.127 MOhm to ground, one MIM plate of 31.5 um (about 2 pF), 0.6797 V |
| load gate filter | 13.27 MOhm, five MIM plates of 35 um (12.36 pF) |
| load cascode gate resistor | 63 kOhm above the load diode |
| input cascode gate chain resistor | 69 kOhm |
| input cascode follower gate filter | 10 MOhm, two MIM plates of 35 um (4.94 pF) |
| PMOS bias line filter (pbias_csa) | 10 MOhm, two MIM plates of 35 um to VDD |
| NMOS bias line filter (nbias_csa) | 2 MOhm, one MIM plate of 31.5 um |
| load cascode gate decoupling | four MIM plates of 35 um (9.88 pF) |

Cpz sets the gain to 4.7 mV/fC at tt, 50 pF. tau sets the peaking time at ss and ff at equal
margin from the window, 1.10 ns from 125 ns at ss and 1.09 ns from 75 ns at ff. The divider sets
the output's baseline to 0.600 V at tt: with k = Rs / (Rpz + Rin) = 0.241 the DC level at sout is
(1 + k) Vref - k V(sf_out).

### Devices

Widths and lengths in um. The currents are from `make -f tb/study/channel.mk
build/study/channel_supply_tt/figures.txt`.

| device | kind | W / L | count | current at tt | use |
|---|---|---|---|---|---|
| M1 (xm1) | pfet | 10 / 0.5 | 200 fingers | 1937.0 uA | input, source and bulk on VDD |
| M2 (xm2) | pfet | 10 / 1 | 200 fingers | 1937.0 uA | input cascode, gate gci |
| M4 (xm4) | nfet | 10 / 0.5 | 40 fingers | 1937.0 uA | load cascode, gate gcl |
| M3 (xm3) | nfet | 2 / 8 | 200 units | 1937.0 uA | load, 1:200 of the load diode |
| xload_source | pfet | 10 / 1 | 1 | 9.76 uA | load reference source from pbias_csa |
| xload_diode | nfet | 2 / 8 | 1 | 9.76 uA | load diode, with gcl 63 kOhm above it |
| xgate_diode, xgate_replica | pfet | 10 / 1 | 1 each | 9.95 uA | input cascode gate chain, the replica in its own well |
| xgate_sink | nfet | 10 / 2 | 1 | 9.95 uA | gate chain sink from nbias_csa |
| xcascode_source | pfet | 10 / 1 | 3 | 31.5 uA | follower current from pbias_csa |
| xcascode_follower | pfet | 10 / 1 | 6 | 31.5 uA | PMOS follower driving gci, well on its source |
| xfollower | nfet | 10 / 1 | 5 | 58.4 uA | source follower from csa_out, bulk on ground |
| xfollower_sink | nfet | 5 / 2 | 11 | 58.4 uA | follower sink from nbias_csa |
| xamp | stages_cells shaper_amp | | | 139.0 uA | A1 |
| xstage | stages_cells output_stage | | | 159.9 uA | output stage, quiescent at 0.6 V |
| xbias | stages_cells channel_bias | | | 10 uA a branch | IBIAS diode (pfet 10/1) and nbias (pfet 10/1, nfet 10/2) |

The stages study's channel_bias also holds a load reference (nfet 10/0.5 over 10/2) and a PMOS
cascode diode (pfet 10/2). They were sized for the preamplifier stand-in: the load reference's
2.01 V would leave M3 about 0.1 V of margin, and the PMOS diode's 1.96 V would ask for M1's drain
above VDD. They stay unconnected here and draw 20.9 uA, which a channel cell would drop.

### Bias of the cascode gates

A plain diode and resistor for the input cascode's gate, with 2 pF of decoupling, left gci at tens
of kOhm. In that trial the 200-finger cascode's gate-drain capacitance (about 0.2 pF, from the
coupling measured) moved gci with the output, gci moved M1's drain, and M1's output conductance
turned that into current, so the open-loop gain at 1.6 MHz fell to 272 and a 144 fC pulse lost 13
to 15 % of its gain. A PMOS follower in its own well now drives gci at about 2 kOhm (1/gm estimated
at 31.5 uA). Its gate sits one replica VSG and 69 kOhm times 10 uA below a pfet 10/1 diode at the
cascode's current density, so M1's VSD follows that drop less the cascode's body effect (0.40 to
0.48 V of margin over the corners). gci has no capacitor, since on the follower's resistance the
coupled output stays in quadrature and adds little to the output's conductance, while 2 or 5 pF on
gci lowered the open-loop gain at ss from 1021 to 996 and 962.

Two further problems showed in the first whole-channel transients and noise runs. A1's and the
output stage's drains kick ibias and nbias by 3 to 5 mV on a full-scale pulse. Through the gate
chain's sink and its 69 kOhm this moved gci by 20 mV, and through the follower's sink it put a
copy of the output onto sf_out, so csa_out swung 20 % beyond Q/Cf at ff. The CSA's PMOS bias line
(pbias_csa) and the NMOS line of the follower and the gate chain (nbias_csa) therefore come
through their own RC filters. The gate chain's noise also reached the input the same way (2418 e-
from its sink and 654 e- from its resistor at tt in the run before the filter), so the follower's
gate is filtered by 10 MOhm and 4.94 pF.

## Benches

All figures come from one command, run from the worktree's root.

    make -f tb/study/channel.mk study-channel

It builds the measure command (`cargo build --release`), writes the CSA core's finger lines with
`tb/study/channel.py core`, and runs each bench for each run in its own folder
build/study/channel_BENCH_RUN with one ngspice thread and seed 1. RUN is tt, ss or ff at 50 pF,
or tt_20p, ss_20p or ff_20p at 20 pF. run.spice in the folder holds the corner, the passives'
ratios and Cdet. One figure file is `make -f tb/study/channel.mk
build/study/channel_BENCH_RUN/figures.txt`, and each figure prints as `BENCH.RUN.NAME = VALUE`.
A run fails on a non-zero exit, on any error or warning from ngspice, on a figure without a
value, on a failed measurement and on a bench that prints none. The whole set took 263 s with
`-j8` on this machine.

| bench | what it runs |
|---|---|
| channel_supply | operating point, supply current per branch, DC levels, the follower's gain and the core's saturation margins |
| channel_pulse | 144 fC and 360 fC from the operating point, 20 us each, measured by `wacstriptile measure pulse` |
| channel_lin | 0, 36 ... 360 fC, each from the operating point in its own 1.2 us transient, eleven plots in one raw file measured by `wacstriptile measure lin` |
| channel_noise | `.noise` of OUT from 1 kHz to 1 GHz at 25 points a decade, each device's part grouped by `tb/study/channel.py noise` over the 144 fC gain of channel_pulse, and the total of a second run up to 10 MHz |
| channel_openloop | open-loop gain at 1.6 MHz as the noise study's csa_loop.sp does, at tt, ss and ff (it does not depend on Cdet) |
| channel_loop | loop gain by Tian's probe at csa_out, between the core's drains and the loads, 10 kHz to 10 GHz |

The common netlist is tb/study/channel_netlist.sp. The test charge is a 1 ns step through 1 pF
starting at 100 ns, so t0 is 100.5 ns. The ENC is the rms output noise over the measured gain at
144 fC over q, and a part that belongs to no group fails the summary, as does a sum of the groups
more than 1 % from onoise_total.

## Results

### Operating point and supply current

From `make -f tb/study/channel.mk build/study/channel_supply_{tt,ss,ff}/figures.txt`. The 20 pF
runs give the same operating point.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| input branch, M1 to M3 (uA) | 1937.0 | 1907.2 | 1963.6 | input_ua |
| follower, A1 and divider (uA) | 197.7 | 196.7 | 199.6 | shaper_ua |
| of which the follower (uA) | 58.4 | 57.9 | 59.3 | follower_ua |
| of which A1 (uA) | 139.0 | 138.5 | 139.9 | a1_ua |
| of which the divider (uA) | 0.32 | 0.28 | 0.38 | reference_ua |
| output stage (uA) | 159.9 | 155.2 | 168.8 | output_ua |
| bias, IBIAS included (uA) | 92.7 | 92.1 | 93.5 | bias_ua |
| of which the stages study's unconnected branches (uA) | 20.9 | 20.8 | 21.0 | bias_unused_ua |
| channel (mA) | 2.387 | 2.351 | 2.425 | channel_ma |
| csa_out (V) | 2.238 | 2.253 | 2.249 | csa_out_v |
| sf_out (V) | 1.010 | 1.024 | 1.027 | sf_out_v |
| OUT (V) | 0.6001 | 0.5968 | 0.5960 | out_v |
| IBIAS (V) | 2.099 | 2.114 | 2.106 | ibias_v |
| follower gain g_sf | 0.797 | 0.795 | 0.799 | g_sf |
| follower output resistance (Ohm) | 1017 | 1162 | 921 | r_sf_ohm |
| gm1 (mS) | 23.59 | 21.42 | 25.21 | gm1_ms |
| VDS - Vdsat of M1, M2, M3, M4 (V) | 0.45, 0.28, 0.49, 0.91 | 0.48, 0.19, 0.51, 0.79 | 0.40, 0.34, 0.46, 1.03 | sat_m1_v ... sat_m4_v |

The channel draws 2.387 mA at tt and at most 2.425 mA (ff), within 2.5 mA and under 2.6 mA at
every corner. M4 keeps at least 0.43 V of margin after the 0.36 V full-scale swing of csa_out.
The follower's gain is 0.80 with the body effect.

### Pulse and linearity

From `make -f tb/study/channel.mk build/study/channel_{pulse,lin}_RUN/figures.txt`.

| figure | tt | ss | ff | tt 20 pF | ss 20 pF | ff 20 pF | printed as |
|---|---|---|---|---|---|---|---|
| baseline (V) | 0.5998 | 0.5965 | 0.5958 | 0.5998 | 0.5965 | 0.5958 | q144_baseline |
| gain at 144 fC (mV/fC) | 4.717 | 4.087 | 5.417 | 4.834 | 4.180 | 5.599 | q144_gain_mv_fc |
| tp at 144 fC (ns) | 96.92 | 123.90 | 76.09 | 92.69 | 119.88 | 71.35 | q144_tp_ns |
| tp at 360 fC (ns) | 97.00 | 124.53 | 76.79 | 93.09 | 120.66 | 72.62 | q360_tp_ns |
| peak at 360 fC (V) | 2.293 | 2.069 | 2.531 | 2.330 | 2.098 | 2.590 | q360_peak |
| FW1%M at 144 fC (ns) | 486.1 | 649.0 | 353.9 | 478.9 | 641.1 | 346.6 | q144_fw1pm_ns |
| csa_out swing at 144 fC (mV) | 136.4 | 118.2 | 157.6 | 139.7 | 120.9 | 162.0 | csa_swing_v_144 |
| gain, best-fit line (mV/fC) | 4.708 | 4.096 | 5.386 | 4.811 | 4.176 | 5.546 | channel_lin gain_mv_fc |
| worst deviation from the line (% of the 360 fC height) | 0.181 | 0.117 | 0.304 | 0.244 | 0.173 | 0.337 | channel_lin inl_pct |

The gain is within 3.525 to 5.875 mV/fC in every run, 4.087 mV/fC at ss and 5.599 mV/fC at ff on
20 pF. It follows Cf's corner, and the 20 pF strip reads 2.3 to 3.4 % higher because the CSA keeps
more of the charge (below). The baseline is 0.596 to 0.600 V. At ss the 360 fC peak reaches
2.069 V and stays on the line within 0.12 %. The highest peak, 2.590 V at ff on 20 pF, is within
the output stage's 2.75 V, and the worst deviation from the line is 0.34 %, against 1 %.

tp sits at equal margin, 1.10 ns under 125 ns at ss and 1.09 ns over 75 ns at ff, with 144 fC at
50 pF. The margin is that small because the window is as wide as the spread itself: the RC is
1.330 of tt at ss and 0.729 at ff with the 5 um MIM unit, so tau alone spreads by 40.8 ns, and
the delays of the CSA, the follower, A1 and the output stage add 29.0 ns at tt, 33.6 ns at ss and
26.6 ns at ff (tp less the scaled tau), 7 ns more at ss than at ff. The 360 fC pulse peaks 0.6 ns
later at ss, 0.47 ns inside the window.

On 20 pF the CSA rises faster and tp is 4.0 to 4.7 ns shorter. At ff it is 71.35 ns, 3.65 ns under
the 75 ns limit. Since tp at ss on 50 pF and at ff on 20 pF are 52.5 ns apart against a window of
50 ns, no tau puts both inside, and the spread has to shrink first (a smaller delay spread, a
capacitor whose corner ratio is narrower than the 5 um unit's, or a trim).

### Noise

From `make -f tb/study/channel.mk build/study/channel_noise_RUN/figures.txt`, each group printed as
enc_GROUP_e. The design sheet column is that sheet's formula evaluated at tt with the values
above (tau = 67.875 ns, g_sf = 0.797).

| group | devices | tt | ss | ff | tt 20 pF | design sheet, tt |
|---|---|---|---|---|---|---|
| input FET, white | M1 channel, gate and bulk resistances | 646 | 647 | 671 | 297 | |
| input FET, 1/f | M1 flicker | 381 | 381 | 386 | 172 | |
| input cascode | M2 | 33 | 31 | 38 | 19 | |
| load and its gate filter | M3 white and 1/f, M4, load diode and source, filter and cascode gate resistors | 445 | 433 | 474 | 206 | |
| Rf | Rf | 93 | 107 | 83 | 93 | 90 |
| shaper input resistor | Rin | 412 | 474 | 366 | 402 | 445 |
| Rpz and Rs | Rpz, Rs | 167 | 192 | 150 | 163 | 161 |
| follower | follower and its sink | 180 | 210 | 161 | 176 | |
| A1 | xamp | 485 | 548 | 447 | 474 | |
| A1's reference | the divider's resistors | 137 | 161 | 119 | 133 | |
| output stage | xstage | 1099 | 1293 | 951 | 1073 | |
| bias mirrors | channel_bias, the bias line filters, the input cascode's gate chain and follower | 286 | 287 | 309 | 183 | |
| total | onoise_total over the gain | 1596 | 1775 | 1493 | 1347 | |
| total up to 10 MHz | a second `.noise` run stopped at 10 MHz | 1254 | 1411 | 1159 | 968 | |

At ss and ff on 20 pF the totals are 1552 and 1198 e-, and 1155 and 830 e- up to 10 MHz (the same
groups in channel_noise_ss_20p and channel_noise_ff_20p). The total up to 10 MHz prints as
enc_10mhz_e. Within the bias mirrors the input cascode's gate chain gives 262 e- and channel_bias
with the two line filters 116 e- at tt (enc_cascode_bias_e, enc_bias_e). The load's M3 gives 431
e- white and 103 e- 1/f, its cascode 11 e- and its gate 39 e- (enc_m3_white_e, enc_m3_flicker_e,
enc_m4_e, enc_load_gate_e).

The ENC is 1596 e- at tt, 96 e- (6 %) over the 1500 e- aim and within the 3100 e- limit. The
output stage is the largest group, 1099 e-. Its noise reaches OUT unshaped, up to its own loop
bandwidth near 20 MHz, so most of it lies above the shaper's band: up to 10 MHz the whole channel
gives 1254 e-. The stage's summing mirrors (xmirror, 402 to 407 e- each of four), its summing
sources (xtop, 269 to 272 e- each of four), its PMOS cascode bias sink (196 e-) and its 21 kOhm
degeneration resistors (171 to 194 e- for the largest four) dominate it, as the per-device parts
in build/study/channel_noise_tt/ngspice.out show. The degeneration cuts the pairs'
transconductance, so the summing devices' current noise is referred to the input by a small gm.
Without the stage the channel would be at 1157 e- (the root of the difference of squares). A1
gives 485 e-, and Rin 412 e-, 7 % under the sheet's formula. Rin's term falls with a larger Cs at
the same Cpz/Cs, as 1/sqrt(Cs), which this study kept near 0.25 pF as asked.

M1's white term is 646 e- against 588 e- in the noise study, mostly because the input capacitance
seen at IN is 7.6 pF here against 3.3 pF there. The reason is that gci still follows the output by
1.3 % in the shaper's band, M1's drain follows gci, and M1's gate-drain capacitance is multiplied
by that swing.

### CSA loop

From `make -f tb/study/channel.mk build/study/channel_openloop_{tt,ss,ff}/figures.txt` and
`build/study/channel_loop_RUN/figures.txt`.

| figure | tt | ss | ff | printed as |
|---|---|---|---|---|
| open-loop gain at 1.6 MHz, gm over Gout | 1200 | 1021 | 1212 | a_band |
| output conductance, real part at 1.6 MHz (uS) | 18.85 | 20.16 | 19.87 | gout_us |
| gm in the band (mS) | 22.62 | 20.59 | 24.09 | gm_band_ms |
| gain at 10 kHz | 1395 | 1110 | 1559 | vgain_10k |
| amplifier input capacitance (pF) | 7.63 | 7.70 | 7.71 | cin_amp_pf |
| gci over csa_out at 1.6 MHz | 0.0131 | 0.0146 | 0.0125 | gci_over_out_band |
| gcl over csa_out at 1.6 MHz | 0.0136 | 0.0118 | 0.0157 | gcl_over_out_band |
| charge fraction at 20 pF | 0.976 | 0.975 | 0.972 | fraction20 |
| charge fraction at 50 pF | 0.953 | 0.952 | 0.946 | fraction50 |

| figure | tt | ss | ff | tt 20 pF | ss 20 pF | ff 20 pF | printed as |
|---|---|---|---|---|---|---|---|
| phase margin (deg) | 99.3 | 98.6 | 100.5 | 98.9 | 97.0 | 102.0 | pm_deg |
| loop crossover (MHz) | 23.7 | 23.9 | 21.8 | 59.4 | 59.2 | 55.0 | loop_crossover_mhz |
| loop gain at 1.6 MHz | 11.2 | 11.1 | 10.2 | 22.6 | 22.3 | 20.5 | loop_gain_band |

The open-loop gain in the shaper's band is at least 1000 at every corner (1021 at ss), as design
review finding 15 asks. The phase margin is at least 97 degrees at 20 pF and 50 pF. The loop gain
is twice as high on 20 pF, as the feedback factors of 1/59.6 and 1/29.6 predict.

## Aims

| aim | result | |
|---|---|---|
| ENC under 1500 e- at tt | 1596 e- | missed by 96 e-, through the output stage's 1099 e- |
| gain 3.525 to 5.875 mV/fC at every corner and on 20 pF | 4.087 to 5.599 mV/fC | met |
| tp 75 to 125 ns at every corner on 50 pF | 76.09 to 123.90 ns | met, by 1.1 ns |
| tp 75 to 125 ns on 20 pF | 92.69 ns at tt, 119.88 ns at ss, 71.35 ns at ff | met at tt and ss, missed by 3.65 ns at ff |
| linearity under 1 % | at most 0.34 % | met |
| OUT baseline near 0.6 V | 0.596 to 0.600 V | met |
| channel within 2.5 mA at tt and under 2.6 mA at every corner | 2.387 mA, at most 2.425 mA | met |
| open-loop gain at least 1000 in the band | 1021 to 1212 | met |
| phase margin at least 45 degrees | at least 97.0 degrees | met |

## Not run

The study did not run the extracted view, mismatch samples, the real reference instead of the
ideal 10 uA, the overload charges of 720 fC and 2.16 pC on the whole channel, the crossings of
process and temperature, a supply of 3.135 V, the kit's xhigh_po for any resistor (its body is
noiseless in ngspice and has no temperature coefficient there) or the kit's MIM for Cf, Cpz and
Cs. FW1%M is printed, but the shaper is CR-RC, whose FW1%M of 350 to 650 ns lies beyond the
430 ns stretch row at tt and ss. The Rust estimate of `size csa` was not compared with these
figures, and no layout or area was made: the bias of this study adds 13 MIM plates of 35 um and
two of 31.5 um (about 18000 um2 of MIM in all, the load filter's five plates included) and
22 MOhm of resistance in the bias filters beyond the noise study's filter, and the divider is
10.3 MOhm.
