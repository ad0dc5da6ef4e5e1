# Channel csa

## Design

csa is one readout channel for a cathode strip: a charge-sensitive preamplifier, a source follower, a pole-zero network, a CR-RC shaper and a class-AB output stage. `make csa` writes it with `wacstriptile block csa --cdet 50p --tp 100n --ibias 2m --fingers 200 -o build/csa --noise-view build/csa_resistor_noise.spice`. The command sizes the channel with `size csa` and builds it from the primitives as four stage cells under the top cell csa, so build/csa.spice holds the subcircuits of the mirror rows, resistor arrays and capacitor arrays, then the stages, then csa. Until the layout is drawn, the call writes the SPICE view alone, and its summary line says so and gives the device lines of the channel and of each stage.

| stage | contents | ports | devices |
|---|---|---|---|
| csa_pre | input FET, its cascode, the cascoded load, Cf, the Rf and Rpz rarray | IN, csa_out, sf_out, x, gl, gci, gcl, VDD, VSS | 173 |
| csa_shaper | source follower and its sink, Cpz, the Rin and Rs rarray, Cs, A1 and its reference divider | csa_out, sf_out, x, sout, IBIAS, nbias_csa, VDD, VSS | 98 |
| csa_buffer | the class-AB output stage | sout, OUT, IBIAS, nbias, VDD, VSS | 61 |
| csa_bias | the IBIAS diode, the mirror rows, the load's diode, the cascodes' gate bias and the bias-line filters | IBIAS, nbias, nbias_csa, gl, gci, gcl, VDD, VSS | 102 |
| csa | the four stages | IN, OUT, IBIAS, VDD, VSS | 434 |

Each port of a stage carries the name of the net of csa that it joins. The channel has 434 devices, dummies included, against 1002 in the single cell before it. build/csa.spice writes 428 lines that place a kit device, since the stages place two of their rows twice. The amplifier output net keeps its name, csa_out, which the loop bench splits at the cascodes' drains inside csa_pre.

The preamplifier's input is a PMOS of 2000/0.5 um, drawn as 80 fingers of 25 um in one row with a dummy at each end. Each finger's gate is contacted at both ends and the row has a body tap on each side, which the mirror primitive draws for fingers past one tap's latch-up reach. The input cascode is a PMOS of 1000/2 um in 40 fingers of 25 um, sized for its job: enough gm ro for the open-loop gain (below) with half the drain area of the 2000/1 um cascode that followed the input's finger count before. The load is 396/8 um of NMOS in 20 fingers of 19.82 um, mirrored by width from a diode of 3.45/8 um that two units of the 10 uA bias feed with 17.4 uA. The two units give less than 20 uA because their drain sits at the load cascode's gate, 0.8 V under the supply. The load cascode is an NMOS of 200/0.5 um in 8 fingers of 25 um, so that the load's filtered gate sees no output swing (design review finding 15). Cf is a carray of four 0.25 pF plates and Cpz one of 18 of the same plates. Rf and Rpz share one interleaved rarray of xhigh_po stripes, 9 for Rf and 2 for Rpz, so that Rpz Cpz equals Rf Cf by the counts. An NMOS source follower of three fingers of 10/1 um, with a sink of five fingers of 11/2 um, drives the pole-zero network. The shaper amplifier A1 is a two-stage Miller amplifier with Rs and Cs in its feedback, so the CR-RC is Cpz into Rin and Rs in parallel with Cs. Rin and Rs are one rarray, one stripe of Rin and 20 of Rs. A1's reference is a divider of the supply in one rarray, 4 of 19 stripes, which sets OUT's baseline near 0.6 V. The output stage is the class-AB unity follower of the stages study, with complementary degenerated input pairs, a folded cascode and common-source output devices of 20 um fingers (finding 18).

The gate of each input finger, 25/0.5 um of poly at 48.2 ohm/sq, has 201 ohm of distributed resistance when it is fed from both ends, and 2.5 ohm for the 80 fingers in parallel, or about 3.5 ohm with a poly contact of 152 ohm at each end. The schematic leaves it out. The input's series noise resistance is 21 ohm at tt (the table's white drain noise at 1.0 uA/um over gm squared, 25 mS, and 4kT), so the gate adds 12 to 17 % to the series white noise power. The 200 fingers of 10 um before, contacted at one end, had about 2.4 ohm with their contacts. The straps that join the gate contacts along a row add their own resistance, which the layout of the preamplifier will set.

Every current is mirrored from IBIAS, where the bias block's sink draws 10 uA out of a PMOS diode near 2.1 V. The bias lines that feed branches on the signal path are low-pass filtered at their gates with xhigh_po and MIM. The load's gate has 13.3 MOhm and 12.7 pF (finding 1), the PMOS line of the load reference and the input cascode's gate source has 10.2 MOhm and 5.5 pF, the input cascode's gate follower has 10.2 MOhm and 5.5 pF, and the NMOS line of the follower's sink has 2 MOhm and 1.8 pF. The resistors of A1's reference and of the cascodes' gate drops are in few, long stripes, since the kit's xhigh_po body is a behavioural resistor that costs the benches more than a transistor (section Cost).

| port | use |
|---|---|
| IN | detector strip, 20 to 50 pF to ground |
| OUT | shaped pulse on a baseline near 0.6 V, positive for positive charge, drives 10 pF |
| IBIAS | 10 uA drawn out of the pin into a PMOS diode near 2.1 V |
| VDD | 3.3 V supply |
| VSS | ground |

The rows are held with IBIAS at 10 uA and 10 pF on OUT. A1 and the output stage run on currents mirrored from IBIAS, and the peaking time is within about half a nanosecond of its row at ss on 50 pF and at ff on 20 pF (section Peaking time margin). The peaking time at ss on 50 pF passes 125 ns when IBIAS falls a little below 10 uA or when OUT carries a light load. At ff on 20 pF it falls below 75 ns when IBIAS rises a little above 10 uA. The reference's rows allow each of its outputs 7 to 13 uA, and with 13 uA on IBIAS the channel draws more than the 3 mA of the supply row at tt and ff.

The input FET's source is VDD and the strip returns to ground, so noise on VDD enters as a charge of Cdet per volt (50 fC per mV at 50 pF), and the ENC row holds for a quiet supply.

The branch currents are those of the cell's operating point at tt with an ideal 10 uA sink on IBIAS (ngspice on build/csa.spice with the tt corner and the nodesets of `make csa`, the devices' drain currents).

| branch | devices | current at tt |
|---|---|---|
| input FET and cascode | 80 x 25/0.5 um PMOS, 40 x 25/2 um PMOS | 2.025 mA |
| load and its cascode | 20 x 19.82/8 um NMOS, 8 x 25/0.5 um NMOS | the same current |
| source follower | 3 x 10/1 um NMOS, a sink of 5 x 11/2 um | 60.2 uA |
| shaper amplifier A1 | PMOS pair, NMOS second stage | 118.1 uA |
| output stage, quiescent | class AB | 161.4 uA |
| bias diodes, mirrors and references | | 76.4 uA |
| channel | | 2.441 mA |

## Testbenches

Each bench in tb/csa is a plain ngspice deck that places the cell as `xdut in out ibias vdd 0 csa`, with the detector as `cdet` from IN to ground (50 pF, or 20 pF for the rows of the short strip), an ideal 10 uA sink on IBIAS, 10 pF on OUT and the test charge as a 1 ns step through 1 pF into IN. signoff supplies the models and the cell. The operating point is found without gmin stepping, as signoff/csa.toml sets, because the kit's xhigh_po model has spurious operating points far outside the supply (see Operating point below).

| bench | what it runs | figures |
|---|---|---|
| pulse | 144 fC in a 20 us transient, then `wacstriptile measure pulse` on the raw file | gain_mv_fc, tp_ns, fw1pm_ns, tp_rust_err_pct, gain_rust_err_pct |
| lin | 0, 36 ... 360 fC, each in its own 300 ns transient from the operating point, then `wacstriptile measure lin` on the eleven plots | inl_pct |
| noise | the gain at 144 fC, then .noise at OUT from 1 kHz to 1 GHz | enc_e, the ENC of each device group, enc_ratio |
| supply | the operating point, then the CSA output's admittance at 1.6 MHz with IN held at AC ground | idd_ma, csa_out_pf, csa_out_us |
| overload | 360 fC for full scale, then 720 fC and 2.16 pC, each from the operating point | t_recover_720_us, t_recover_us |
| loop | Tian's probe at csa_out, a command bench on the signed-off netlist (tb/csa/loop.py) | pm_deg, loop_crossover_mhz, loop_gain_1p6mhz |

The pulse, linearity, noise and overload benches pace ngspice's time step with sines on 1 fF that drive nothing, near 1.3 ns over the rise and the peak and coarser over the tail, because ngspice takes a backward-Euler step after every breakpoint, which made the former grid of breakpoints cost more points and move the height. `make bench-steps` runs each of these benches once more at ten times finer steps and writes the figures and the cost of both runs to build/bench_steps/report.txt. The linearity bench sets each charge's test step with `alter`, so its eleven transients share one parsed circuit. The noise bench adds the thermal noise of each xhigh_po resistor through the bench view that `block csa --noise-view` writes, a resistor of the model's value at the corner in parallel with a VCCS of the opposite conductance, because the kit models the resistor's body as a noiseless equation resistor under ngspice. The Rust estimate behind enc_ratio is `size csa` at the input FET's measured current and the input's width, counted in the sizing's fingers of 10 um. Every plain bench runs its post script (tb/csa/post.py), which first checks that each nodeset of the run's deck names a net of the netlist that signoff supplied, since ngspice drops a nodeset on a missing node with no error, and the loop bench makes the same check before it runs.

## Results

The figures come from `signoff run signoff/csa.toml` on the schematic of the four-stage cell, with the specification's corners (tt at 27 C, ss at 70 C with res and cap high, ff at 0 C with res and cap low) and 40 mismatch samples at tt. It took 3 min 27 s on this 8-core machine. The cell has no layout yet, so signoff holds every row open on the extracted view, and each binding row is met on the schematic.

| row | limit | tt | ss | ff | 40 samples at tt |
|---|---|---|---|---|---|
| gain (mV/fC) | 3.525 to 5.875 | 4.879 | 4.303 | 5.503 | 4.575 to 5.238 |
| tp (ns) | 75 to 125 | 98.87 | 124.44 | 79.27 | 91.81 to 102.68 |
| linearity (% of full scale) | 1 max | 0.229 | 0.206 | 0.284 | 0.176 to 0.906 |
| ENC (e-) | 3100 max | 1603 | 1751 | 1541 | 1531 to 1694 |
| supply current (mA) | 3 max | 2.442 | 2.470 | 2.410 | 2.245 to 2.680 |
| Rust ENC over .noise ENC | 0.5 to 2 | 0.738 | 0.694 | 0.782 | |
| Rust tp against ngspice (%) | 1 max | 0.012 | 0.007 | 0.013 | |
| Rust gain against ngspice (%) | 1 max | 8.2e-5 | 7.0e-5 | 0 | |
| gain on 20 pF (mV/fC) | 3.525 to 5.875 | 4.990 | 4.400 | 5.660 | |
| tp on 20 pF (ns) | 75 to 125 | 95.37 | 121.01 | 75.51 | |
| linearity on 20 pF (%) | 1 max | 0.263 | 0.224 | 0.285 | |
| phase margin on 50 pF (degrees) | 45 min | 92.7 | 92.0 | 94.7 | |
| phase margin on 20 pF (degrees) | 45 min | 86.0 | 84.6 | 89.3 | |

signoff runs the rows that carry samples on the 40 samples at tt alone, and the corner columns are the nominal samples. Their corner figures for linearity and supply current come from `signoff sim signoff/csa.toml lin --schematic --samples 0 --at cdet=50p` and `signoff sim signoff/csa.toml supply --schematic --samples 0` on the same cell. Over the 40 samples the gain has a mean of 4.899 mV/fC and a sigma of 0.149 mV/fC (3.0 %), tp a sigma of 2.34 ns, the ENC a sigma of 33 e-, the supply current a sigma of 0.083 mA, and the linearity a mean of 0.39 % and a sigma of 0.17 %. Mismatch takes a share of channels out of the tp row at ss and at ff, and at ff some channels also leave the gain and linearity rows. The sigma of tp at tt is about four times its margin at ss on 50 pF and at ff on 20 pF (section Peaking time margin), and more than half of its 4.27 ns at ff on 50 pF. The gain spread misses its 0.5 % stretch row.

The linearity over mismatch is set by the output stage. In the worst sample, 0.906 % of full scale, A1's output rises by 175.8 to 178.7 mV for each 36 fC step, while OUT rises by 173.8 to 196.4 mV, because OUT's offset from A1's output moves by about 30 mV where the stage hands the input over from one complementary pair to the other, between 1.2 and 1.8 V at OUT. The pairs' and summing circuit's mismatch sets that offset. The row holds on every sample, with 0.09 % of full scale left in the worst, and the next three samples read 0.738, 0.693 and 0.691 %. The spread of the 40 samples suggests that a few percent of channels would miss the row, which this run can't show.

| stretch row | limit | tt | ss | ff |
|---|---|---|---|---|
| FW1%M (ns) | 430 max | 501.3 | 655.6 | 372.2 |
| recovery after 2.16 pC (us) | 10 max | 5.49 | 8.02 | 4.41 |
| recovery after 720 fC (us) | | 0.57 | 0.73 | 0.44 |
| full scale, 360 fC above baseline (V) | | 1.746 | 1.543 | 1.964 |

The peaking time at 0 C and 70 C at every corner lies between 79.27 and 124.44 ns. FW1%M misses at tt and ss. From the table, the width is 5.07 tp at tt, 5.27 tp at ss and 4.70 tp at ff.

### Noise

The ENC of each device group at 50 pF, from the noise bench of the same run. The parts add in quadrature to the ENC above.

| group | tt | ss | ff |
|---|---|---|---|
| input FET | 755 | 752 | 786 |
| input cascode | 62 | 56 | 75 |
| load, its diode, cascode and gate filter | 492 | 473 | 537 |
| Rf | 96 | 108 | 86 |
| Rpz | 59 | 68 | 54 |
| Rin | 407 | 464 | 365 |
| Rs | 154 | 175 | 139 |
| source follower | 180 | 208 | 162 |
| shaper amplifier A1 | 487 | 540 | 457 |
| output stage | 1051 | 1222 | 923 |
| bias lines and filters | 421 | 427 | 461 |
| total | 1603 | 1751 | 1541 |

The output stage is the largest part, as in the whole-channel study. Against the single cell before it (1556 e- at tt), the input FET gained 26 e-, the load 71 e- and the bias lines 67 e-, and the total 47 e-. The Rust estimate has no term for the output stage, the follower or the bias, and reads 0.69 to 0.78 of the .noise ENC.

### The CSA output and the two strips

The supply bench reads the CSA output's load at 1.6 MHz with IN held at AC ground. At tt it is 2.168 pF, Cf's 1 pF included, and 16.9 uS, against 2.891 pF and 20.9 uS for the single cell before it, whose 2000/1 um cascode followed the input's finger count (the same deck run on that cell's netlist). The devices on csa_out thus fell from 1.89 to 1.17 pF. At ss and ff the load is 2.317 and 2.114 pF. The peaking time on 20 pF is 3.50 ns shorter than on 50 pF at tt (95.37 against 98.87 ns), against 4.21 ns before (95.42 against 99.63 ns), and 3.77 ns at ff. The loop bench gives a loop gain of 13.1 at 1.6 MHz on 50 pF and 26.9 on 20 pF at tt, against 11.1 and 22.4 before. `size csa` estimates an open-loop gain of 2396 with the new cascodes. The pulse gain is 2.3 % higher on 20 pF than on 50 pF at tt (4.990 against 4.879 mV/fC), within the 3 % that design review finding 15 asks.

### Peaking time margin

`size csa` centres tau between ss on 50 pF and ff on 20 pF, where the peaking time is longest and shortest. On the schematic the margins are 0.56 ns at ss (124.44 ns) and 0.51 ns at ff on 20 pF (75.51 ns), against 0.16 and 0.75 ns for the single cell before it. The passives decide the window. RC spreads from 0.729 to 1.330 of typical, since the xhigh_po model's temperature coefficient is left out under ngspice, and that takes 0.601 tau, 43 ns, of the 50 ns. The amplifiers' delays spread by a further 6.0 ns between the two ends. With tau centred as above, the two margins sum to about 0.292 (D_ss + D_ff) - (D_ss - D_ff) - 8.4 ns, where D_ss and D_ff are the delays beside RC at the two ends. So a delay that spreads less than RC widens the margins, and a faster CSA helps only by the part of its rise that differs between the strips, since a shorter delay also lengthens tau. In the sizing's fit the new cell's delays spread about 1.0 ns less than the single cell's and sum to about 2.5 ns less, which leaves the margins about 0.2 ns wider in sum, 1.07 ns against 0.91 ns as measured. Extraction adds wiring capacitance, which lengthens tp at every corner and takes margin from ss unless tau is taken down with it.

## Cost

The channel's run is set by the number of bench runs and by what each costs ngspice. The table gives one run of each bench at tt from the run folders of the sign-off run above, with signoff's ngspice settings, on one core of this machine, and the runs that a whole sign-off run makes of each. ngspice's own account (`rusage all`) puts the expansion and parsing of the four-stage cell at 0.9 to 1.2 s.

| bench | one run at tt (s) | ngspice's analysis (s) | time points | runs in a sign-off run |
|---|---|---|---|---|
| pulse | 2.7 | 1.7 | 278 | 52, and 80 more for the two faults |
| lin | 17.1 | 15.6 | 1497 over eleven transients | 43 |
| noise | 2.6 | 1.4 | 140 | 43 |
| supply | 1.5 | 0.2 | | 40 |
| overload | 6.8 | 5.9 | 729 | 3 |
| loop | 5.1 | | | 6 |

The single cell before it took 33 s for a pulse run at tt, of which 18.4 s went to 1591 time points, and about 80 s for a linearity run. The 19.3 s that design review finding 19 gives for expanding and parsing that cell was read outside signoff. Under signoff's compatibility mode (`set ngbehavior=hsa`) ngspice expanded and parsed it in about 3.5 s, against 29 s without it, so `make bench-steps` writes the same settings into its run folders. Three changes cut the cost. The cell has 434 devices in place of 1002. The kit's xhigh_po body is a behavioural resistor whose expression is evaluated at every iteration, and on the four-stage cell with the reference and gate drops still in short stripes it took 72 % of a pulse run's load time, so the reference divider and the cascodes' gate drops now use 28 fewer stripes. The benches pace their time step in place of forcing it with breakpoints, and the linearity bench runs eleven short transients from the operating point in place of one 251 us record. The linearity bench is now the largest cost, about two thirds of the spec check.

`taskset -c 0,1 bash .ci/run` on a clean clone of main with an empty HOME took 1244 s, 20 min 44 s, on two cores of this machine, and the same script on all eight cores took 452 s, against 1804 s for the single cell before it. The channel's run took 882 s of the two-core run, 652 s for the rows and 229 s for the two faults, within the 30 minutes that it may take while the reference and the four-channel block are still to come.

| step | 2 cores (s) | 8 cores (s) | budget on 2 cores |
|---|---|---|---|
| install | 2 | 3 | |
| cargo build from clean | 115 | 39 | 3 min |
| make all | 9 | 10 | 1 min |
| make test | 136 | 88 | 5 min with the installs |
| make tables-check | 28 | 21 | |
| signoff prims | 62 | 32 | 2 min |
| signoff csa, rows | 652 | 177 | 20 min |
| signoff csa, faults | 229 | 70 | 10 min |
| implant and layout checks | 10 | 11 | |
| total | 1244 | 452 | 55 min |

The rows on the extracted view will cost more, since extraction adds capacitors and the parasitics of every wire to each run.

## Crossings

`make crossings` runs the pulse bench once on the schematic at the crossings that the ranges allow, outside CI, through tb/csa/crossings.mk with the same nodesets, nodeset check and operating-point options as signoff.

| crossing | supply | gain on 50 pF (mV/fC) | tp on 50 pF (ns) | gain on 20 pF (mV/fC) | tp on 20 pF (ns) |
|---|---|---|---|---|---|
| ss at 0 C, res and cap high | 3.3 V | 4.390 | 120.05 | 4.460 | 117.02 |
| ff at 70 C, res and cap low | 3.135 V | 5.266 | 80.44 | 5.497 | 75.32 |
| ss at 70 C, res and cap low | 3.3 V | 5.338 | 78.97 | 5.534 | 74.32 |
| ff at 0 C, res and cap high | 3.3 V | 4.396 | 124.19 | 4.477 | 121.34 |

Every crossing keeps the channel working and its gain inside the row. The peaking time on 20 pF with slow transistors and low passives at 70 C is 74.32 ns, 0.68 ns under the row. It is not mended, since the window leaves no room (Peaking time margin above), and it is listed with the tp_20pf row in signoff/pending. The fast transistors with high passives at 0 C come to 124.19 ns on 50 pF, 0.81 ns inside.

## Operating point

The kit's xhigh_po body is an equation resistor whose resistance turns negative some tens of volts across a stripe, so the circuit has spurious operating points with the shaper's nodes near 1 kV, and the output stage has one with OUT at the supply. In mismatch samples under ngspice's hsa mode, gmin stepping reached the first kind and source stepping the second. `make csa` therefore finds the cell's operating point at tt, and tb/csa/nodesets.py checks that OUT, the pole-zero node and the CSA output sit near their design values and writes the point as nodesets to build/csa_nodeset.spice, which every bench includes. The nodesets name nets alone, at the top of the deck or inside the project's own subcircuits, such as `v(xdut.xpre.n1)`. A node inside a kit device is left out, since the extracted netlist has no such node. On the flat extracted netlist the same net is `xdut.xpre_n1`. signoff maps the names of a plain deck, and the loop bench maps them itself, and both check every name before the run. The operating point at tt has 339 nodes beside the branch currents and the transistors' inner nodes. 127 of them are nets and become nodesets, and the other 212 lie inside the kit's devices. From these nodesets the direct iteration converges at every corner and sample of the run above, with no stepping in any run's log.

`make power-up` ramps the supply and the bias sink from zero in 10 us and runs 3 ms from that state (tb/csa/power_up.sp, outside CI). The channel settles at the designed point at every corner, with OUT at 0.627, 0.625 and 0.621 V at tt, ss and ff after 1 ms and the CSA output at 2.218, 2.233 and 2.227 V after 3 ms, the same as the nodesets' operating point, so this ramp reaches none of the spurious points.
