# Channel csa

## Design

csa is one readout channel for a cathode strip: a charge-sensitive preamplifier, a source follower, a pole-zero network, a CR-RC shaper and a class-AB output stage. `make csa` writes it with `wacstriptile block csa --cdet 50p --tp 100n --ibias 2m --fingers 200 -o build/csa --noise-view build/csa_resistor_noise.spice`. The command sizes the channel with `size csa` and builds one subcircuit of kit devices from the primitives, so build/csa.spice holds the subcircuits of the mirror rows, resistor arrays and capacitor arrays and then the cell. Until the layout is drawn, the call writes the SPICE view alone, and its summary line says so.

The preamplifier is a PMOS input FET of 200 fingers of 10/0.5 um with a PMOS cascode of 200 fingers of 10/1 um. Its load is 200 NMOS units of 1.98/8 um, mirrored 1:200 from a diode fed with 10 uA, and cascoded by 40 fingers of 10/0.5 um so that the load's filtered gate sees no output swing (design review finding 15). Cf is a carray of four 0.25 pF plates. Rf and Rpz share one interleaved rarray of xhigh_po stripes, 18 stripes for Rf and 4 for Rpz, so that Rpz Cpz equals Rf Cf by the counts, with Cpz a carray of 18 of the same plates. An NMOS source follower of three units of 10/1 um, drawn as six fingers of 5 um, drives the pole-zero network. Rows of a few units split each unit into two fingers, as the mirror primitive draws them, and the rows of many units keep one finger a unit. The shaper amplifier A1 is a two-stage Miller amplifier with Rs and Cs in its feedback, so the CR-RC is Cpz into Rin and Rs in parallel with Cs. Rin and Rs are one rarray, one stripe of Rin and 20 of Rs. A1's reference is a divider of the supply in one rarray, 7 of 34 stripes, which sets the 0.6 V baseline at OUT. The output stage is the class-AB unity follower of the stages study, with complementary degenerated input pairs, a folded cascode and common-source output devices (finding 18).

Every current is mirrored from IBIAS, where the bias block's sink draws 10 uA out of a PMOS diode near 2.1 V. The bias lines that feed branches on the signal path are low-pass filtered at their gates with xhigh_po and MIM. The load's gate has 13.3 MOhm and 12.7 pF (finding 1), the PMOS line of the load reference and the input cascode's gate source has 10.2 MOhm and 5.5 pF, the input cascode's gate follower has 10.2 MOhm and 5.5 pF, and the NMOS line of the follower's sink has 2 MOhm and 1.8 pF.

| port | use |
|---|---|
| IN | detector strip, 20 to 50 pF to ground |
| OUT | shaped pulse on a 0.6 V baseline, positive for positive charge, drives 10 pF |
| IBIAS | 10 uA drawn out of the pin into a PMOS diode near 2.1 V |
| VDD | 3.3 V supply |
| VSS | ground |

The branch currents are those of the cell's operating point at tt with an ideal 10 uA sink on IBIAS (`ngspice` on build/csa.spice with the tt corner, the devices' drain currents).

| branch | devices | current at tt |
|---|---|---|
| input FET and cascode | 200 x 10/0.5 um PMOS, 200 x 10/1 um PMOS | 2.102 mA |
| load and its cascode | 200 x 1.98/8 um NMOS, 40 x 10/0.5 um NMOS | the same current |
| source follower | 3 units of 10/1 um NMOS, a sink of 11 units of 5/2 um | 59.5 uA |
| shaper amplifier A1 | PMOS pair, NMOS second stage | 124.6 uA |
| output stage, quiescent | class AB | 165.7 uA |
| bias diodes, mirrors and references | | 72 uA |
| channel | | 2.524 mA |

The amplifier output net is named csa_out. The loop bench splits it at the drains of the two cascode rows.

## Testbenches

Each bench in tb/csa is a plain ngspice deck that places the cell as `xdut in out ibias vdd 0 csa`, with the detector as `cdet` from IN to ground (50 pF, or 20 pF for the rows of the short strip), an ideal 10 uA sink on IBIAS, 10 pF on OUT and the test charge as a 1 ns step through 1 pF into IN. signoff supplies the models and the cell. The operating point is found without gmin stepping, as signoff/csa.toml sets, because the kit's xhigh_po model has spurious operating points far outside the supply (see Operating point below).

| bench | what it runs | figures |
|---|---|---|
| pulse | 144 fC in a 20 us transient, then `wacstriptile measure pulse` on the raw file | gain_mv_fc, tp_ns, fw1pm_ns, tp_rust_err_pct, gain_rust_err_pct |
| lin | 0, 36 ... 360 fC, each in its own 300 ns transient from the operating point, then `wacstriptile measure lin` on the eleven plots | inl_pct |
| noise | the gain at 144 fC, then .noise at OUT from 1 kHz to 1 GHz | enc_e, the ENC of each device group, enc_ratio |
| supply | the operating point | idd_ma |
| overload | 360 fC for full scale, then 720 fC and 2.16 pC, each from the operating point | t_recover_720_us, t_recover_us |
| loop | Tian's probe at csa_out, a command bench on the signed-off netlist (tb/csa/loop.py) | pm_deg, loop_crossover_mhz, loop_gain_1p6mhz |

The pulse, linearity, noise and overload benches pace ngspice's time step with sines on 1 fF that drive nothing, near 1.3 ns over the rise and the peak and coarser over the tail, because ngspice takes a backward-Euler step after every breakpoint, which made the former grid of breakpoints cost more points and move the height. `make bench-steps` runs each of these benches once more at ten times finer steps and writes the figures and the cost of both runs to build/bench_steps/report.txt. The linearity bench sets each charge's test step with `alter`, so its eleven transients share one parsed circuit. The noise bench adds the thermal noise of each xhigh_po resistor through the bench view that `block csa --noise-view` writes, a resistor of the model's value at the corner in parallel with a VCCS of the opposite conductance, because the kit models the resistor's body as a noiseless equation resistor under ngspice. The Rust estimate behind enc_ratio is `size csa` at the input FET's measured current and the cell's finger count.

## Results

The figures come from `signoff run signoff/csa.toml` on the schematic, with the specification's corners (tt at 27 C, ss at 70 C with res and cap high, ff at 0 C with res and cap low) and 40 mismatch samples at tt. The cell has no layout yet, so signoff holds every row open on the extracted view, and each binding row is met on the schematic.

| row | limit | tt | ss | ff | 40 samples at tt |
|---|---|---|---|---|---|
| gain (mV/fC) | 3.525 to 5.875 | 4.869 | 4.301 | 5.478 | 4.525 to 5.114 |
| tp (ns) | 75 to 125 | 99.63 | 124.84 | 80.25 | 94.90 to 103.83 |
| linearity (% of full scale) | 1 max | 0.187 | 0.110 | 0.260 | 0.083 to 0.757 |
| ENC (e-) | 3100 max | 1556 | 1714 | 1470 | 1489 to 1610 |
| supply current (mA) | 3 max | 2.524 | 2.484 | 2.555 | 2.359 to 2.738 |
| Rust ENC over .noise ENC | 0.5 to 2 | 0.761 | 0.712 | 0.817 | |
| Rust tp against ngspice (%) | 1 max | 0.021 | 0.010 | 0.002 | |
| Rust gain against ngspice (%) | 1 max | 6.2e-5 | 9.3e-5 | 1.8e-5 | |
| gain on 20 pF (mV/fC) | 3.525 to 5.875 | 4.994 | 4.407 | 5.657 | |
| tp on 20 pF (ns) | 75 to 125 | 95.42 | 120.76 | 75.75 | |
| linearity on 20 pF (%) | 1 max | 0.252 | 0.170 | 0.292 | |
| phase margin on 50 pF (degrees) | 45 min | 100.4 | 99.8 | 101.6 | |
| phase margin on 20 pF (degrees) | 45 min | 99.7 | 97.9 | 102.9 | |

signoff runs the rows that carry samples on the 40 samples at tt alone. Their corner figures for linearity and supply current come from `signoff sim signoff/csa.toml lin --corner C --schematic --samples 0 --at cdet=50p` and `signoff sim signoff/csa.toml supply --corner C --schematic --samples 0` on the same cell. Over the 40 samples the gain has a mean of 4.831 mV/fC and a sigma of 0.142 mV/fC (2.9 %), tp a sigma of 2.68 ns, the ENC a sigma of 26 e-, the supply current a sigma of 0.100 mA and the linearity a mean of 0.37 %. The gain spread misses its 0.5 % stretch row.

| stretch row | limit | tt | ss | ff |
|---|---|---|---|---|
| FW1%M (ns) | 430 max | 496.5 | 649.1 | 369.3 |
| recovery after 2.16 pC (us) | 10 max | 5.18 | 6.34 | 4.23 |
| recovery after 720 fC (us) | | 0.55 | 0.71 | 0.43 |
| full scale, 360 fC above baseline (V) | | 1.746 | 1.549 | 1.960 |

The peaking time at 0 C and 70 C at every corner lies between 80.25 and 124.84 ns. FW1%M misses at tt and ss, as a CR-RC of this tp must, since its width is 7.6 tp.

### Noise

The ENC of each device group at 50 pF, from the noise bench of the same run. The parts add in quadrature to the ENC above.

| group | tt | ss | ff |
|---|---|---|---|
| input FET | 729 | 733 | 750 |
| input cascode | 32 | 30 | 37 |
| load, its diode, cascode and gate filter | 421 | 412 | 448 |
| Rf | 95 | 107 | 86 |
| Rpz | 59 | 67 | 53 |
| Rin | 404 | 460 | 363 |
| Rs | 154 | 175 | 139 |
| source follower | 186 | 215 | 167 |
| shaper amplifier A1 | 488 | 541 | 458 |
| output stage | 1055 | 1222 | 929 |
| bias lines and filters | 354 | 371 | 366 |
| total | 1556 | 1714 | 1470 |

The output stage is the largest part, as in the whole-channel study. The Rust estimate has no term for it, for the follower or for the bias, and reads 0.71 to 0.82 of the .noise ENC.

### Peaking time margin

`size csa` centres tau between ss on 50 pF and ff on 20 pF, where the peaking time is longest and shortest. On the schematic the margins are 0.16 ns at ss (124.84 ns against 125 ns) and 0.75 ns at ff on 20 pF (75.75 ns against 75 ns), since the kit's RC spreads from 0.729 to 1.330 of typical with the xhigh_po model's temperature coefficient left out under ngspice. Extraction adds wiring capacitance, which lengthens tp at every corner and will take ss over the row unless tau is taken down with it.

### Open-loop gain

The loop bench gives a loop gain of 11.1 at 1.6 MHz on 50 pF and 22.4 on 20 pF at tt. The pulse gain is 4.994 mV/fC on 20 pF and 4.869 mV/fC on 50 pF, 2.6 % apart, within the 3 % that design review finding 15 asks. With a charge fraction A Cf / (Ctot + A Cf) and Ctot of 52 pF and 22 pF plus the 7.8 pF that the two loop gains give for the amplifier's input, that ratio puts A near 1120. `size csa` estimates 2545 for the same input.

### Cost

The whole `signoff run signoff/csa.toml` took 16 min 14 s on this 8-core machine, of which the spec check took 664 s and the two faults 308 s. With Cf doubled the gain reads 2.354 to 2.671 mV/fC over the 40 samples, and with the shaper's resistor array doubled tp reads 161.5 to 172.7 ns, so each fault fails its row. A pulse run takes about 21 s, a linearity run about 80 s, a noise run about 38 s and a loop run about 15 s, each on one core. The cell keeps 200 input fingers rather than the 300 of least ENC, for the cost of the 1002 device lines.

## Crossings

`make crossings` runs the pulse bench once on the schematic at the crossings that the ranges allow, outside CI, through tb/csa/crossings.mk with the same nodesets and operating-point options as signoff.

| crossing | supply | gain on 50 pF (mV/fC) | tp on 50 pF (ns) | gain on 20 pF (mV/fC) | tp on 20 pF (ns) |
|---|---|---|---|---|---|
| ss at 0 C, res and cap high | 3.3 V | 4.410 | 119.92 | 4.479 | 116.46 |
| ff at 70 C, res and cap low | 3.135 V | 5.257 | 81.70 | 5.503 | 75.73 |
| ss at 70 C, res and cap low | 3.3 V | 5.349 | 80.06 | 5.548 | 74.60 |
| ff at 0 C, res and cap high | 3.3 V | 4.388 | 124.29 | 4.482 | 120.89 |

Every crossing keeps the channel working and its gain inside the row. The peaking time on 20 pF with slow transistors and low passives at 70 C is 74.60 ns, 0.40 ns under the row. It is not mended, since the window leaves no room (Peaking time margin above), and it is listed with the tp_20pf row in signoff/pending. The fast transistors with high passives at 0 C come to 124.29 ns on 50 pF, 0.71 ns inside.

## Operating point

The kit's xhigh_po body is an equation resistor whose resistance turns negative some tens of volts across a stripe, so the circuit has spurious operating points with the shaper's nodes near 1 kV, and the output stage has one with OUT at the supply. In mismatch samples under ngspice's hsa mode, gmin stepping reached the first kind and source stepping the second. `make csa` therefore finds the cell's operating point at tt, checks that OUT, the pole-zero node and the CSA output sit near their design values, and writes it as nodesets to build/csa_nodeset.spice, which every bench includes. From there the direct iteration converges at every corner and sample of the run above, with no stepping in any run's log. On one mismatch sample at tt a 100 ns transient with its operating point took 1.1 s of analysis this way, against 9.5 s with gmin stepping. `make power-up` ramps the supply and the bias sink from zero in 10 us and runs 3 ms from that state (tb/csa/power_up.sp, outside CI). The channel settles at the designed point at every corner, with OUT at 0.605, 0.604 and 0.599 V at tt, ss and ff after 1 ms and the CSA output at 2.231, 2.246 and 2.241 V after 3 ms, the same as the nodesets' operating point, so this ramp reaches none of the spurious points.
