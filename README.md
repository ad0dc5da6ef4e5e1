# wacstriptile

wacstriptile is a Rust library of SKY130 layout primitives and the cathode-strip readout front end that is to be built from them. Every cell is drawn, netlisted and written to GDS and LEF by the project's own code, and signed off by `signoff`.

The primitives are a current mirror, a guard ring, a resistor array and a capacitor array. `make all` draws these cells and builds the channel csa from them.

| cell | call | contents |
|---|---|---|
| mir114 | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/mir114` | a 1:1:4 mirror of thick-oxide NMOS units of W = 4 um and L = 1 um in one common-centroid row, a dummy finger at each end, a substrate tap along the row |
| pmir114 | `prim mirror --dev pfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/pmir114` | the same mirror of thick-oxide PMOS units in an nwell with its tap |
| pmir_wide | `prim mirror --dev pfet_g5v0d10v5 --ratio 1:4 --w 25 --l 0.5 --pattern ABBA --dummies 1 --whole-units -o build/pmir_wide` | a 1:4 PMOS mirror of whole units of W = 25 um and L = 0.5 um, one finger each, with a tap on both sides of the row and every gate contacted at both ends |
| mir_wide | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --w 20 --l 8 --pattern ABBA --dummies 1 --whole-units --no-diode -o build/mir_wide` | a 1:4 NMOS row of whole units of W = 20 um and L = 8 um with its gate as port G, drawn as pmir_wide |
| rarray_xhigh_12_ab | `prim rarray --dev res_xhigh_po --units 12 --interleave AB` | two resistors of six xhigh_po stripes each, interleaved, a dummy stripe at each end |
| carray_mim_4 | `prim carray --dev cap_mim_m3_1 --units 4` | four MIM plates of 5 um by 5 um in parallel |
| mir114_ring | `prim ring --kind ptap --around build/mir114` | mir114 in a closed ring of substrate tap |
| mir114_nwring, mir114_dnwring | `prim ring --kind ntap` or `--kind dnwell --around build/mir114 -o ...` | mir114 in an nwell ring, or over a deep nwell closed by its nwell ring |
| rarray_xhigh_12_ab_ring, carray_mim_4_ring | `prim ring --kind ptap --around build/...` | the arrays in a ring of substrate tap |

Each call writes `PREFIX.spice`, `PREFIX.gds` and `PREFIX.lef` and prints the cell's name, width, height, area and device count on one line (`--json` prints the same as one object). Without `-o` the prefix is `build/` and a name that carries the parameters. Bad input is refused with exit code 2 and one line that names the argument and what is allowed, and nothing is written. The reports in doc/ (Current mirror mir114, Guard ring, Resistor array rarray_xhigh_12_ab and Capacitor array carray_mim_4) describe the cells and their results, and Primitive areas gives their areas.

## Sizing and measurement

The channel is sized before it is drawn, from tables of the kit's 5 V FETs at each corner of the specification in data/. `make tables` writes them with the ngspice decks in tb/char, and each file says so on its first line.

    wacstriptile size csa --cdet 50p --tp 100n --ibias 2m

prints the input device, the feedback and pole-zero values, the source follower, the shaper's input resistor and its R and C, the CSA's open-loop gain with the charge fraction at 20 pF and 50 pF, the predicted peaking time at each corner with its margin, and the ENC split into its terms. `--dev`, `--l`, `--fingers`, `--corner` and `--json` choose the device, its length, its finger count (else the count of least ENC), the corner and the output form.

    wacstriptile measure pulse RAW --node out --charge 144f --t0 1u
    wacstriptile measure lin RAW --node out --first 1u --spacing 25u

read an ngspice raw file, binary or ascii, and print `name = value` lines. `pulse` gives the baseline, peak, charge gain, peaking time, FW1%M and the largest deviation from the baseline with its sign. `lin` gives the gain and the worst deviation from the best-fit line over eleven charges from 0 to 360 fC. The noise study (Noise study of the channel, in doc/) chooses the input device and its values with these tables and with `.noise` runs of the benches in tb/study.

## Channel

    wacstriptile block csa --cdet 50p --tp 100n --ibias 2m --fingers 200 --noise-view build/csa_resistor_noise.spice

sizes the channel with `size csa` and writes build/csa.spice: the top cell csa and its four stages, csa_pre (preamplifier), csa_shaper (follower, pole-zero network and shaper), csa_buffer (output stage) and csa_bias (bias from IBIAS), each built from mirror rows, resistor arrays and capacitor arrays of kit devices (Channel csa, in doc/). The summary line gives the device lines of the channel and of each stage. `make csa` runs it and writes the nodesets that every bench starts from. Until the layout is drawn it writes the SPICE view alone. `--noise-view` also writes a bench view that adds the thermal noise of the cell's xhigh_po resistors, which the kit's model leaves out under ngspice. `signoff run signoff/csa.toml` judges the cell with the benches in tb/csa: pulse, linearity, noise, supply, overload and the CSA's loop. Nothing of the channel is signed off yet. Its rows are met on the schematic and stay on the pending list until the layout is drawn and extracted. `make crossings` runs the pulse bench at the crossings beyond the specification's corners, and `make power-up` the channel's start from a supply ramp, both outside CI. `make bench-steps` runs the pulse, linearity, noise and overload benches once as committed and once at ten times finer steps, and writes both runs' figures and cost to build/bench_steps/report.txt, also outside CI.

## Set-up

The project needs Rust (cargo), GNU make, the SKY130 PDK in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, ngspice, Magic and Netgen, and the sign-off command `signoff`. Two commands set up and check a checkout.

    make all     # builds every cell into build/ and prints its area
    make test    # runs the tests

`make tables` rewrites the device tables from their decks, and `make tables-check` fails where that changes the committed files. `make study-csa`, `make study-stages` and `make study-channel` run the noise study's benches, which take a few minutes each and are not part of CI.

`make signoff` runs `signoff` on every configuration in `signoff/` and then the project's own checks of the GDS, `make implant-check` (implant and marker enclosures, which the kit's deck does not hold) and `make layout-check` (closed guard rings and tied-off dummies, which extraction can't see). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each open item with its reason.

## Layout

| path | contents |
|---|---|
| src/ | the library and the command |
| tb/ | ngspice testbenches, the channel's benches in tb/csa, the decks of the device tables in tb/char and the noise study's benches in tb/study |
| data/ | device tables and the passives' corner ratios, written by `make tables` |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the project's own layout checks in KLayout Python |
| doc/ | area table, design review and reports |
| tests/ | integration tests, test cases and fixtures |
