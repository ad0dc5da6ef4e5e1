# Capacitor array carray_mim_4

## Design

carray_mim_4 is four sky130_fd_pr__cap_mim_m3_1 plates of 5 um by 5 um in parallel, drawn by `wacstriptile prim carray --dev cap_mim_m3_1 --units 4`. The plates stand in a 2 by 2 grid at the capm spacing of 0.84 um over one met3 sheet, which is the common bottom plate, so the rule on the spacing of separate bottom plates never applies. A block of via3 over the middle half of each plate lifts the top plate to a met4 pad, and met4 straps along each row and up the first column join the pads. The cell is 11.12 um by 11.12 um.

The grid is the one of least area among those with no empty row and an aspect of at most 2 to 1, so 4 plates give 2 by 2, 7 give 4 by 2 and 9 give 3 by 3. C1's pin is the met3 strip between the first two columns, since a label over capm would join the top plate in Magic's extraction.

| port | use |
|---|---|
| C0 | top plate, on met4 |
| C1 | bottom plate, on met3 |

The top plate comes first in the port list, as in the kit's model and in Magic's extraction.

## Testbench

tb/carray.sp drives C0 with 1 V of AC at 1 MHz and senses the current into C1 at ground, for the array and for one kit device of the drawn size, 5 um by 5 um, in the same deck. `c_err_pct` is the magnitude of the array's capacitance over four times that unit's, less one. At 1 MHz a 53 fF plate is near 3 MOhm, far above any series resistance in the model. The bench also prints the capacitance of the drawn area alone against the model's value, since the model grows each side of the plate.

## Results

The figures come from `signoff run signoff/prims.toml` (run by `make signoff`) on the extracted layout at tt, which passes drc, lvs (4 devices, 2 ports), pex (9.74 fF of wiring) and lef. The row is held at tt only, since the kit's MIM capacitance itself moves 11.5 % between its cap corners.

| figure | value | limit |
|---|---|---|
| array, C0 to C1 | 217.65 fF | |
| one kit unit of 5 um by 5 um | 53.045 fF | |
| c_err_pct | 2.58 % | 5 % |
| drawn area alone against the unit | -5.74 % | |

The 2.58 % is wiring. The extracted netlist of that run holds 5.47 fF between C0 and C1, from the met4 straps and pads over the met3 sheet, and the bench counts it, while C0's 0.92 fF to the substrate is outside the sensed path. On the schematic, `signoff sim signoff/prims.toml carray --corner tt --schematic` gives 212.18 fF and 0 %.

A hand calculation from the model gives the unit's value. The combined models that signoff loads give sw_cap_mim_ca (w + sw_cap_mim_dw)(l + sw_cap_mim_dw), with 2.0 fF/um2 and 0.15 um at tt, so 2.0 x 5.15 x 5.15 = 53.045 fF, equal to the simulated unit. The drawn 25 um2 alone gives 50 fF, 5.74 % low, which is the ambiguity of the design review's finding 11. The row therefore compares with the model's value for the drawn unit.

A met4 cover over the whole plate would be wider than 3 um, and met4.5a of Magic's rules would then hold the larger spacing between the joined pieces of met4. The pad over the middle half of each plate avoids that, keeps 36 via3 a plate, and lowers the wiring between the plates.
