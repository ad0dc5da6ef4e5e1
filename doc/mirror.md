# Current mirror mir114

## Design

mir114 is a 1:1:4 current mirror of sky130_fd_pr__nfet_g5v0d10v5 units of W = 4 um and L = 1 um, drawn by `wacstriptile prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/mir114`. D0 and D1 have one unit each, so no row of whole units gives every device the array's centroid. The tiler therefore splits every unit into two fingers of W = 2 um and places the twelve fingers in the mirrored order B C C C C A A C C C C B, where A is D0, B is D1 and C is D2. Neighbouring fingers share their diffusion wherever the nets agree, which they do along the whole row, so the row has no break. A dummy finger at each end shares the end drain and has its gate and outer diffusion on S.

Each source and drain region carries a strip of li over its contacts. Four met1 tracks run along the row over the diffusion, one each for S, D0, D1 and D2, and each strip drops an mcon onto its own net's track. The gates are joined by a poly bar above the row, whose li ties them to the D0 strips, so the first device is diode-connected. A substrate tap strip with its own met1 runs under the row. The cell is 18.58 um by 3.265 um.

| port | use |
|---|---|
| D0 | reference input, drain and gate of the diode-connected device |
| D1 | output of one unit |
| D2 | output of four units |
| S | common source |
| B | substrate tap |

## Testbench

The testbench tb/mirror.sp feeds 10 uA into D0, the channel's bias current that the mirror copies into its branches. Voltage-controlled sources hold D1 and D2 at V(D0), so the ratio error is that of the devices alone. `ratio_err_pct` is the worse of |I(D1)/I(D0) - 1| and |I(D2)/(4 I(D0)) - 1|. The bench also measures gm/Id of the diode from a 1 % step of the reference current.

A second circuit in the same deck drives the gradient view, a netlist of the same fingers in which each gate sees a threshold shift of 1 mV per gate pitch (1.28 um) from the array's centre. `gradient_err_pct` is its worse ratio error. The view is written by the generator with `--gradient-view`, from the same finger positions that it draws, and it is a bench view, not a cell.

## Results

The figures come from `make signoff`, which runs `signoff run signoff/prims.toml` at the specification's corners. V(D0), gm/Id and the ratio error are those of the extracted layout. The gradient ratio error is that of the generator's gradient view, which is a schematic of the same fingers with no extracted parasitics.

| corner | V(D0) | gm/Id | ratio error | limit | gradient ratio error | limit |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.002 V | 8.87 /V | 2.6e-5 % | 1 % | 0.062 % | 0.2 % |
| ss, 70 C | 1.012 V | 7.80 /V | 6.6e-5 % | 1 % | 0.048 % | 0.2 % |
| ff, 0 C | 0.982 V | 9.76 /V | 2.1e-5 % | 1 % | 0.075 % | 0.2 % |

| figure | value | limit |
|---|---|---|
| area, bounding box | 60.66 um2 | 150 um2 (stretch) |
| ratio error, sigma of 40 samples at tt | 2.93 % | 0.5 % (stretch), missed |

The crossings that the ranges allow were run once outside CI with `signoff sim signoff/prims.toml mirror --corner C --at temp=T`, the ratio error on the extracted layout and the gradient error on the gradient view. The bench takes no supply, so the 3.135 V crossing does not apply to it.

| crossing | V(D0) | ratio error | gradient ratio error |
|---|---|---|---|
| ss, 0 C | 1.063 V | 2.2e-5 % | 0.069 % |
| ff, 70 C | 0.929 V | 1.7e-4 % | 0.052 % |

The ratio error at the corners is close to zero because the row is common-centroid, the outputs sit at the reference's drain voltage and the extraction adds no resistance in series with the sources. What is left is the leakage of the dummies into D0.

The gradient error agrees with a square-law estimate. In a mirrored row a linear gradient cancels, and each pair of fingers at ±k pitches gains (k δ gm/Id / 2)² in current, with δ = 1 mV. At tt, D1's fingers sit at ±5.5 pitches and D0's at ±0.5, which gives (8.87/2)² (5.5² - 0.5²) 1e-6 = 0.059 % against the simulated 0.062 %. D2's fingers at ±1.5 to ±4.5 give 0.020 % against the simulated 0.021 %.

## Mismatch

The kit's model for this device has one mismatch term, a threshold shift of 8.2 mV / sqrt(W L) per finger, which is 5.8 mV for a 2 um by 1 um finger. D1 against D0 then differ by 5.8 mV in sigma and D2 against D0 by 4.6 mV. At gm/Id = 8.87 /V the signed errors should have sigmas near 5.1 % and 4.1 %. The schematic run over the row's 40 samples gives 6.19 % and 4.30 %, within the spread that 40 samples allow. The row's figure is the sigma of the worse of the two magnitudes, which is smaller than either signed sigma, 2.93 % on the extracted layout and 3.29 % on the schematic.

The unit is fixed by the specification, so the only free quantity is the overdrive. Three further reference currents were run on the schematic with 40 samples at tt, each with `signoff sim signoff/prims.toml mirror --schematic --samples 40 --at iref=X`.

| reference | V(D0) | gm/Id | sigma of ratio error | sigma of D1 error, signed | sigma of D2 error, signed |
|---|---|---|---|---|---|
| 10 uA, design | 1.00 V | 8.87 /V | 3.29 % | 6.19 % | 4.30 % |
| 40 uA | 1.23 V | 4.31 /V | 1.60 % | 3.01 % | 2.10 % |
| 160 uA | 1.72 V | 1.89 /V | 0.71 % | 1.34 % | 0.94 % |
| 320 uA | 2.18 V | 1.19 /V | 0.46 % | 0.87 % | 0.61 % |

The sigma falls in proportion to gm/Id, as the threshold-only model predicts. Only the 320 uA point meets 0.5 %, and it leaves the specification. Six units then carry 1.92 mA, against the 0.1 mA that the channel's budget gives all its bias diodes and mirrors, which would take a channel near 4.2 mA against its 3 mA supply row. The diode also takes 2.18 V of the 3.3 V supply. At 10 uA the same W/L would need about 33 times the gate area for 0.5 %, near 800 um2 for the six units, against the 150 um2 area row. The row therefore stays missed with its best figure at the design current, 2.93 %. It is a stretch row, which signoff prints as missed in every run without failing it, and signoff removes a pending row under which nothing fails, so the miss is kept in view by that note and by this report rather than by the pending list. The model has no current-factor mismatch, so silicon would spread more than these figures at high overdrive.

## PMOS mirror pmir114

pmir114 is the same 1:1:4 row of sky130_fd_pr__pfet_g5v0d10v5 units of W = 4 um and L = 1 um, drawn by `wacstriptile prim mirror --dev pfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/pmir114`. The fingers, their order, the dummies and the met1 tracks are those of mir114. The diffusion is p+ under psdm with no hvntm, and an n+ tap strip under nsdm replaces the substrate tap and carries B. One nwell encloses the diffusion and the tap by 0.33 um (hvdifftap.17 and .19), and hvi covers the well. A poly contact keeps 0.235 um from p+ diffusion (licon.9 with psdm.5a in Magic's rules), so the gate contacts sit higher above the diffusion than in mir114, and the tap sits 0.27 um from the diffusion (difftap.3) against mir114's 0.37 um. The cell is 18.87 um by 3.355 um, 63.31 um2. Its ports are those of mir114, with S as the source at the supply and B as the well.

The testbench tb/pmirror.sp puts S and B at the corner's supply, draws 10 uA out of D0 into a sink as the bias block draws IBIAS, and holds D1 and D2 at V(D0). It prints the same figures as tb/mirror.sp, with the gradient view written by `--gradient-view build/pmir114_gradient.spice`. The project holds `ratio_err_pct` to the same 1 % as mir114 in its own row, pmirror_ratio.

The figures come from `make signoff`, which runs `signoff run signoff/prims.toml`, with the ratio error from the extracted layout and the gradient ratio error from the gradient view, a schematic.

| corner | V(S) - V(D0) | gm/Id | ratio error | limit | gradient ratio error |
|---|---|---|---|---|---|
| tt, 27 C | 1.293 V | 5.51 /V | 2.6e-5 % | 1 % | 0.018 % |
| ss, 70 C | 1.293 V | 5.00 /V | 2.6e-5 % | 1 % | 0.014 % |
| ff, 0 C | 1.273 V | 5.93 /V | 2.5e-5 % | 1 % | 0.021 % |

The gradient error is a quarter of mir114's because the PMOS runs at a lower gm/Id. The square-law estimate of the NMOS section gives 0.023 % for D1 at tt, 30 % above the simulated 0.018 %, because this device has less curvature than the square law. Its measured curvature, I''/I = (gm/Id)² + d(gm/Id)/dVsg, was found from two further runs at 8 uA and 12 uA (`signoff sim signoff/prims.toml pmirror --corner tt --at iref=8u`, and `iref=12u`), which give d(gm/Id)/dVsg = -18.1 /V² and I''/I = 12.25 /V². That predicts 0.0184 % for D1 and 0.0061 % for D2, against 0.0176 % and 0.0059 % simulated.

`signoff sim signoff/prims.toml pmirror --corner tt --samples 40` gives a sigma of 3.08 % for the ratio error, and signed sigmas of 5.82 % for D1 and 4.40 % for D2, whose ratio of 1.32 is near the 1.26 that the finger counts predict. The kit's PMOS model has no threshold term in its mismatch (its mismatch is in toxe, voff and nfactor), so the square-law estimate of the NMOS section does not apply. No row of the specification holds the PMOS mirror's mismatch. The reasons of the NMOS section for its miss of the 0.5 % stretch row hold here too.

## Rows of wide fingers

A finger of the row needs a body tap within 15 um (LU.2 for the substrate, LU.3 for the well). Magic's full rules grow that distance from the centre of each tap contact, which sits 0.125 um inside the tap, so the single tap under a row holds NMOS fingers up to 14.505 um and PMOS fingers up to 14.605 um. A row of wider fingers is drawn with a second tap above the row and with every device gate contacted at both ends. A second row of gate contacts with its own poly bar and li lies between the diffusion and the lower tap. Each of the two gate straps carries met1 along its length, and a met2 column with a via on each strap joins them at both ends of the strap, so each finger is fed from both ends. The taps are joined by met2 columns at the ends of the row, outside the gate's columns, and the lower tap carries B. The upper strap carries G where the gate is a port, and in a diode-connected row the D0 strips run to both straps. Dummy fingers are tied off above the row as in a row of one tap.

Each tap lies 0.615 um from an NMOS diffusion and 0.595 um from a PMOS diffusion. The NMOS figure is set by Magic's licon.9 with psdm.5a, which holds a poly contact 0.235 um from p+ tap as from p+ diffusion, and the PMOS figure by the met1 strap's spacing to the met1 round the tap's vias. The middle of the finger is then the furthest point from a tap, and the limit is 28.52 um for an NMOS finger and 28.56 um for a PMOS finger. A wider finger is refused, with a message that names `--w` and LU.2.

The tiler keeps the row of least area among those that one tap holds, so a unit that splits into fingers within one tap's reach is split. Two taps are drawn only where no row of one tap exists, or where `--whole-units` keeps every unit one finger. That option cuts the device lines of a row in half where the split was legal, and it refuses a pattern that can place the units only as split fingers.

| cell | call | size | devices |
|---|---|---|---|
| pmir_wide | `prim mirror --dev pfet_g5v0d10v5 --ratio 1:4 --w 25 --l 0.5 --pattern ABBA --dummies 1 --whole-units -o build/pmir_wide` | 7.000 um by 27.350 um, 191.45 um2 | 5 fingers of 25/0.5 um and 2 dummies |
| mir_wide | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --w 20 --l 8 --pattern ABBA --dummies 1 --whole-units --no-diode -o build/mir_wide` | 59.210 um by 22.100 um, 1308.54 um2 | 5 fingers of 20/8 um and 2 dummies |

Without `--whole-units`, the pmir_wide call gives ten fingers of 12.5 um under one tap, 10.310 um by 13.855 um.

`signoff run signoff/prims.toml` passes drc, lvs, pex and lef on both cells, with 53.27 fF of wiring in pmir_wide and 67.53 fF in mir_wide, and `make implant-check` and `make layout-check` pass on them. No bench measures either cell. The limits were checked with Magic's full rules (`drc style drc(full)`) on rows of one finger drawn by `prim mirror --ratio 1 --pattern ABAB --whole-units`. Rows of two taps at 28.52 um (NMOS) and 28.56 um (PMOS) and rows of one tap at 14.505 um and 14.605 um have no error. The NMOS row of two taps with its upper tap moved 20 nm further out, and rows of one tap at 14.63 um and 14.73 um, fail LU.2 or LU.3.

The gate resistance of a finger follows from the kit's poly sheet resistance, 48.2 ohm/sq at typical res (rp1 of the kit's typical res corner for ngspice, 44 to 55.8 ohm/sq over its res corners). A gate of W/L squares fed from one end has a distributed resistance of R W / (3 L), and fed from both ends R W / (12 L). These are hand figures, and they leave out the poly contact at each gate end, which Magic's extraction rules put at 152 ohm.

| gate | one end | both ends |
|---|---|---|
| one finger of 25/0.5 um | 803 ohm | 201 ohm |
| 80 such fingers in parallel | 10.0 ohm | 2.51 ohm |
