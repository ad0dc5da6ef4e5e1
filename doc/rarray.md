# Resistor array rarray_xhigh_12_ab

## Design

rarray_xhigh_12_ab holds two matched resistors, A and B, of six sky130_fd_pr__res_xhigh_po_0p35 stripes each, drawn by `wacstriptile prim rarray --dev res_xhigh_po --units 12 --interleave AB`. Each stripe is 0.35 um of poly with a body of 10 um under the 66/13 marker, a head of 2.08 um with one 0.19 um by 2.0 um licon slot at each end, and urpm, psdm and npc around the whole poly. The twelve stripes stand side by side at a pitch of 0.83 um in the order A B A B ... A B, with one dummy stripe at each end whose heads are both tied to SUB. A substrate tap with its met1 runs below the row and carries SUB.

Each head drops a row of mcons onto one of two met1 tracks across the heads. A takes the far track at the top and the near one at the bottom, and B the opposite, so the series links of one resistor pass over the heads of the other on their own track, and the two resistors see the same li and met1 path. The cell is 11.54 um by 15.215 um.

| port | use |
|---|---|
| A1, A2 | ends of resistor A |
| B1, B2 | ends of resistor B |
| SUB | substrate tap, the third terminal of every stripe |

`--w` takes any of the kit's model widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), `--l` the body length from 0.51 um, `--ratio a:b` an unequal split, which is interleaved as evenly as the counts allow, and `--interleave` an explicit order of letters A and B. At a body of 0.5 um Magic's rules find the stripe narrower than 0.35 um, because Magic counts 0.08 um at each end of the body as contact.

## Testbench

tb/rarray.sp holds SUB at 0 V and applies 0.25 V per stripe across each resistor, 1.5 V across each, because the model's resistance moves with the voltage across it. It prints the resistance of each, the resistance per stripe, and `ratio_err_pct`, the magnitude of the error of R(A)/R(B) against its unit ratio, with the signed error beside it.

## Results

The corner figures come from `signoff run signoff/prims.toml` (run by `make signoff`) on the extracted layout, which passes drc, lvs (14 devices, 5 ports), pex (10.46 fF of wiring) and lef.

| corner | R(A) | R(B) | per stripe | ratio error | limit |
|---|---|---|---|---|---|
| tt, 27 C | 441.10 kOhm | 441.10 kOhm | 73.52 kOhm | 5.1e-11 % | 0.5 % |
| ss, 70 C, res high | 507.16 kOhm | 507.16 kOhm | 84.53 kOhm | 0 | 0.5 % |
| ff, 0 C, res low | 374.97 kOhm | 374.97 kOhm | 62.49 kOhm | 0 | 0.5 % |

The ratio error is zero to the simulator's precision because the two resistors are drawn alike and extraction with `parasitics = "c"` adds no wire resistance. The met1 of a link is a few squares at about 0.125 Ohm per square, under 1 Ohm against 441 kOhm, which would move the ratio by less than 1e-6 %.

A hand calculation from the kit model gives the resistance per stripe. signoff loads the kit's combined models, in which a 0.35 um stripe conducts over 0.271 um and its body length is l - 0.059 um, so 2000 Ohm/sq gives 73.32 kOhm of body and each head adds 111.9 Ohm, 73.55 kOhm a stripe and 441.28 kOhm for six, against the simulated 441.10 kOhm. The 0.04 % between them is the voltage coefficient of the body.

## Mismatch

`signoff sim signoff/prims.toml rarray --corner tt --samples 40` gives a sigma of 1.32 % for the signed ratio error, from -2.63 % to +2.32 %. The model's body mismatch is 0.0464 / sqrt(w l) per stripe, 2.48 % for 0.35 um by 10 um, which predicts sqrt(2) x 2.48 % / sqrt(6) = 1.43 % for the ratio of two six-stripe resistors. No row of the specification holds the array's mismatch. A resistor pair that must match to 0.5 % needs about seven times the area of this unit, through wider or longer stripes.
