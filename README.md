# wacstriptile

wacstriptile is a Rust library of SKY130 layout primitives and the cathode-strip readout front end that is to be built from them. Every cell is drawn, netlisted and written to GDS and LEF by the project's own code, and signed off by `signoff`.

The first primitive is the current mirror. `mir114` is a 1:1:4 mirror of thick-oxide NMOS units of W = 4 um and L = 1 um in one common-centroid row, with a dummy finger at each end and a substrate tap along the row.

    wacstriptile prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/mir114

The call writes `build/mir114.spice`, `build/mir114.gds` and `build/mir114.lef` and prints the cell's name, width, height, area and device count on one line (`--json` prints the same as one object).

| port | use |
|---|---|
| D0 | reference input, drain and gate of the diode-connected first device |
| D1 | output of one unit |
| D2 | output of four units |
| S | common source |
| B | substrate tap |

## Set-up

The project needs Rust (cargo), GNU make, the SKY130 PDK in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, ngspice, Magic and Netgen, and the sign-off command `signoff`. Two commands set up and check a checkout.

    make all     # builds every cell into build/ and prints its area
    make test    # runs the tests

`make signoff` runs `signoff` on every configuration in `signoff/` and then the implant check. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which names each open item with its reason.

## Layout

| path | contents |
|---|---|
| src/ | the library and the command |
| tb/ | ngspice testbenches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the project's own layout checks in KLayout Python |
| doc/ | area table, design review and reports |
| tests/ | integration tests, test cases and fixtures |
