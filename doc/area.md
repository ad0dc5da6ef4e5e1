# Primitive areas

This file is written by `make area` from examples/area_table.rs, which draws each cell with the library.

A cell's area is its bounding box, the figure `CELL.area_um2` of its sign-off run. The lone-device sum draws each unit device by itself under the same rules and adds them up. A MOS unit is drawn as one finger with its own contacts, gate contact, implants, well and thick-oxide marker, a resistor unit as one stripe with its heads and markers, and a capacitor unit as one plate with its met3 and met4 and their contacts. The sum holds no tap, dummy, ring or wiring, so the ratio of the two is the cost of the array's matching, routing and guard ring. A ringed cell's sum is that of its inner cell.

| cell | call | width (um) | height (um) | area (um2) | lone devices (um2) | area over lone devices |
|---|---|---|---|---|---|---|
| mir114 | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1` | 18.580 | 3.265 | 60.66 | 6 x 9.04 = 54.24 | 1.12 |
| pmir114 | `prim mirror --dev pfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1` | 18.870 | 3.355 | 63.31 | 6 x 10.78 = 64.69 | 0.98 |
| pmir_wide | `prim mirror --dev pfet_g5v0d10v5 --ratio 1:4 --w 25 --l 0.5 --pattern ABBA --dummies 1 --whole-units` | 7.000 | 27.350 | 191.45 | 5 x 44.69 = 223.47 | 0.86 |
| mir_wide | `prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --w 20 --l 8 --pattern ABBA --dummies 1 --whole-units --no-diode` | 59.210 | 22.100 | 1308.54 | 5 x 184.61 = 923.05 | 1.42 |
| rarray_xhigh_12_ab | `prim rarray --dev res_xhigh_po --units 12 --interleave AB` | 11.540 | 15.215 | 175.58 | 12 x 18.49 = 221.89 | 0.79 |
| carray_mim_4 | `prim carray --dev cap_mim_m3_1 --units 4` | 11.120 | 11.120 | 123.65 | 4 x 27.88 = 111.51 | 1.11 |
| mir114_ring | `prim ring --kind ptap --around build/mir114` | 20.150 | 4.350 | 87.65 | 6 x 9.04 = 54.24 | 1.62 |
| mir114_nwring | `prim ring --kind ntap --around build/mir114 -o build/mir114_nwring` | 21.130 | 5.330 | 112.62 | 6 x 9.04 = 54.24 | 2.08 |
| mir114_dnwring | `prim ring --kind dnwell --around build/mir114 -o build/mir114_dnwring` | 22.010 | 6.370 | 140.20 | 6 x 9.04 = 54.24 | 2.58 |
| rarray_xhigh_12_ab_ring | `prim ring --kind ptap --around build/rarray_xhigh_12_ab` | 13.240 | 16.480 | 218.20 | 12 x 18.49 = 221.89 | 0.98 |
| carray_mim_4_ring | `prim ring --kind ptap --around build/carray_mim_4` | 12.220 | 12.110 | 147.98 | 4 x 27.88 = 111.51 | 1.33 |
