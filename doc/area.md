# Primitive areas

This file is written by `make area` from examples/area_table.rs, which draws each cell with the library.

A cell's area is its bounding box, the figure `CELL.area_um2` of its sign-off run. The lone-device sum draws each unit device by itself as one finger with its own contacts, gate contact, implants and thick-oxide marker under the same rules and adds them up. It holds no tap, dummy or wiring, so the ratio of the two is the cost of the array's matching and routing.

| cell | call | width (um) | height (um) | area (um2) | lone devices (um2) | area over lone devices |
|---|---|---|---|---|---|---|
| mir114 | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1` | 18.580 | 3.265 | 60.66 | 6 x 9.04 = 54.24 | 1.12 |
