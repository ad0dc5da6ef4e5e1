# Channel csa

## Design

csa is one readout channel for a cathode strip: a charge-sensitive preamplifier, a source follower, a pole-zero network, a CR-RC shaper and a class-AB output stage. `make csa` writes it with `wacstriptile block csa --cdet 50p --tp 100n --ibias 2m --fingers 200 -o build/csa --noise-view build/csa_resistor_noise.spice`. The command sizes the channel with `size csa` and builds one subcircuit of kit devices from the primitives, so build/csa.spice holds the subcircuits of the mirror rows, resistor arrays and capacitor arrays and then the cell. Until the layout is drawn, the call writes the SPICE view alone, and its summary line says so.

The preamplifier is a PMOS input FET of 200 fingers of 10/0.5 um with a PMOS cascode of 200 fingers of 10/1 um. Its load is 200 NMOS units of 1.98/8 um, mirrored 1:200 from a diode fed with 10 uA, and cascoded by 40 fingers of 10/0.5 um so that the load's filtered gate sees no output swing (design review finding 15). Cf is a carray of four 0.25 pF plates. Rf and Rpz share one interleaved rarray of xhigh_po stripes, 18 stripes for Rf and 4 for Rpz, so that Rpz Cpz equals Rf Cf by the counts, with Cpz a carray of 18 of the same plates. An NMOS source follower of three fingers of 10/1 um drives the pole-zero network. The shaper amplifier A1 is a two-stage Miller amplifier with Rs and Cs in its feedback, so the CR-RC is Cpz into Rin and Rs in parallel with Cs. Rin and Rs are one rarray, one stripe of Rin and 20 of Rs. A1's reference is a divider of the supply in one rarray, 7 of 34 stripes, which sets the 0.6 V baseline at OUT. The output stage is the class-AB unity follower of the stages study, with complementary degenerated input pairs, a folded cascode and common-source output devices (finding 18).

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
| source follower | 3 x 10/1 um NMOS, 11 units of 5/2 um sink | 59.5 uA |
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
| lin | 0, 36 ... 360 fC, 25 us apart in one record, then `wacstriptile measure lin` | inl_pct |
| noise | the gain at 144 fC, then .noise at OUT from 1 kHz to 1 GHz | enc_e, the ENC of each device group, enc_ratio |
| supply | the operating point | idd_ma |
| overload | 360 fC for full scale, then 720 fC and 2.16 pC, each from the operating point | t_recover_720_us, t_recover_us |
| loop | Tian's probe at csa_out, a command bench on the signed-off netlist (tb/csa/loop.py) | pm_deg, loop_crossover_mhz, loop_gain_1p6mhz |

The pulse bench steps at 2 ns at most over the 160 ns after the injection and at 5 ns over the tail, through breakpoints of two pulse sources that drive nothing. The linearity bench does the same over each pulse. The noise bench adds the thermal noise of each xhigh_po resistor through the bench view that `block csa --noise-view` writes, a resistor of the model's value at the corner in parallel with a VCCS of the opposite conductance, because the kit models the resistor's body as a noiseless equation resistor under ngspice. The Rust estimate behind enc_ratio is `size csa` at the input FET's measured current and the cell's finger count.
