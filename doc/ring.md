# Guard ring

## Design

`wacstriptile prim ring --kind KIND --around PREFIX` reads a cell of ours from `PREFIX.gds` and `PREFIX.spice` and writes a new cell, named after the inner cell with `_ring` unless `-o` names it, that holds the inner cell as an instance inside one closed ring of tap. A block calls the same function, `prim::ring::draw`, on the cell that it has just generated, and never reads files back.

The ring is drawn as four overlapping arms on each layer, so that the tap, the li and the met1 each merge into one rectangular loop with one hole. Licons of 0.17 um sit on the centre line of the tap at the kit's pitch of 0.34 um all the way round, the corners included, and mcons of 0.17 um sit at 0.36 um. The met1 loop on top carries the ring's pin. The ring keeps the least legal distance from everything inside it, rounded up to whole contact pitches, so its sides lie between 0.27 um and about 0.45 um from the inner cell.

| kind | ring | well |
|---|---|---|
| ptap | p+ tap under psdm in the substrate | none |
| ntap | n+ tap under nsdm | an nwell ring under the tap |
| dnwell | n+ tap under nsdm | an nwell ring on the edge of a deep nwell that lies under the whole inner cell, 0.4 um outside and 1.03 um inside its edge |

The generator draws the ring once on thin oxide, outside every hvi of the inner cell, and once on thick oxide under an hvi of its own that covers the inner cell and the ring, and keeps the smaller cell. The three rings around the thick-oxide mirror are drawn on thick oxide. Around the resistor and capacitor arrays, which hold no hvi, only the thin ring is legal.

## Ports

Magic joins every p+ tap outside a deep nwell into one substrate net, so a second substrate port on the same cell would be shorted to the first in extraction and fail LVS. The ring therefore follows the nets as Magic extracts them.

| kind | port of the ring | example |
|---|---|---|
| ptap | the inner cell's substrate port where the inner cell has a substrate tap, else a new port VSUB | B on mir114_ring, SUB on rarray_xhigh_12_ab_ring, VSUB on carray_mim_4_ring |
| ntap | a new port VNW, or the port of an inner well that the ring's well merges with | VNW on mir114_nwring |
| dnwell | a new port VDNW; the inner p+ taps then sit in an isolated p-well | VDNW on mir114_dnwring |

Every port, the inner cell's included, is labelled on metal in the ring cell's top cell. A second ring of the same kind around a ringed cell is refused with exit 2 and nothing written, since it would add a second pin on the same net. A ring of another kind is allowed.

## Results

The figures come from `signoff run signoff/prims.toml`, which is run by `make signoff`. Every cell passes drc (the kit's KLayout deck and Magic's full rules), lvs, pex and lef, and the implant check and the layout check pass on each.

| cell | call | size (um) | area (um2) | lvs | wiring (fF) |
|---|---|---|---|---|---|
| mir114_ring | `prim ring --kind ptap --around build/mir114` | 20.150 x 4.350 | 87.65 | 14 devices, 5 ports | 18.57 |
| mir114_nwring | `prim ring --kind ntap --around build/mir114 -o build/mir114_nwring` | 21.130 x 5.330 | 112.62 | 14 devices, 6 ports | 28.97 |
| mir114_dnwring | `prim ring --kind dnwell --around build/mir114 -o build/mir114_dnwring` | 22.010 x 6.370 | 140.20 | 14 devices, 6 ports | 48.30 |
| rarray_xhigh_12_ab_ring | `prim ring --kind ptap --around build/rarray_xhigh_12_ab` | 13.240 x 16.480 | 218.20 | 14 devices, 5 ports | 10.50 |
| carray_mim_4_ring | `prim ring --kind ptap --around build/carray_mim_4` | 12.220 x 12.110 | 147.98 | 4 devices, 3 ports | 11.41 |

mir114_ring's lvs matches with B as the one substrate port, which is the case of the design review's finding 2. No bench measures a ringed cell, since a ring adds no device.

## Limits of the cell

A deep nwell must keep 4.5 um from any unrelated nwell and 6.3 um from another deep nwell. The ring cell holds neither towards what is placed beside it, so the block that places mir114_dnwring keeps that distance. mir114_dnwring has no substrate tap outside its deep nwell, and its extracted netlist holds an untied substrate node for that reason. An ntap ring around a cell that already has a deep nwell keeps the 4.5 um rather than merging with the inner nwell ring.

The ring keeps poly.9's 0.48 um from the whole resistor poly under urpm, heads included, because Magic holds the rule there and not only at the body marker. The first ring around the resistor array kept it from the body marker alone and failed 148 places of poly.9 in Magic's rules, which is how this was found.
