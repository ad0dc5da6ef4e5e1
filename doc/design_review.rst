Design review
=============

The plan of wacstriptile had one review before design work began, in three passes over the plan and the requirements, a second review that read the plan and the specification, and a third that read the plan of the channel with short runs of single devices and small circuits. The findings are numbered on from one review to the next. This table keeps each finding with the test or run that covers it. A finding whose part is not built yet stays open, and its case is on the pending list, ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - A 2 mA load mirrored 1:200 from a 10 uA PMOS diode adds about 4500 e- at the input, against the 3100 e- ENC row, and the Rust estimate of the input FET and Rf alone reads under half of the .noise figure.
     - high
     - An RC filter of 10 to 16 MOhm and 10 to 15 pF on each bias gate line of the signal path, unequal Rf and Rpz unit counts, and the load, filter and shaper-resistor terms in the estimate.
     - .noise at tt on the channel's schematic with each device's share, the load mirror under 500 e-, then the enc and enc_estimate rows over 40 samples. In the CSA study (``make study-csa``, runs chosen_mirror and chosen_tt) the 1:200 load mirror without a filter gives 1343 e- from its gate and 1583 e- in all, and with a 13.27 MOhm, 12.36 pF filter the mirror's share is 405 e- and the total 839 e-. The noise study's estimate carries the load, filter and shaper-resistor terms. On the channel's four-stage schematic (``signoff run signoff/csa.toml``, bench noise) the load mirror with its diode, cascode and gate filter gives 492 e- at tt, and the enc and enc_estimate rows hold over 40 samples (1531 to 1694 e-, ratio 0.69 to 0.78 over the corners).
     - covered on the schematic, open for the extracted view
   * - 2
     - Magic joins every ptap outside a deep n-well into one substrate net, so a ptap ring's own port extracts on the inner cell's substrate net and LVS fails on every ringed cell.
     - high
     - A ptap ring takes the inner cell's substrate port and adds one only where the inner cell has no substrate tap. A second ring of the same kind is refused.
     - lvs of mir114_ring (14 devices and 5 ports, B the one substrate port) and of rarray_xhigh_12_ab_ring (SUB) in ``signoff run signoff/prims.toml``, with carray_mim_4_ring adding VSUB where the inner cell has no substrate tap, and ``a_second_ring_of_the_same_kind_is_refused_and_writes_nothing`` in tests/ring.rs. lvs of the channel's ring is still to run.
     - covered for the primitives, open for the channel
   * - 3
     - An NMOS follower from 3.3 V stops near 2.1 V, so the 360 fC peak clips about 0.3 V low, 17 % of full scale against the 1 % linearity row.
     - high
     - A class-AB output buffer whose input range covers 0.6 to 2.6 V at about 0.35 mA, and a current budget per branch.
     - The lin bench at tt with the 360 fC peak set against the buffer's range. The stages study's class-AB follower (``make study-stages``) covers 0.6 to 2.75 V within 0.9 mV at every corner at 160 uA quiescent, and finding 18 holds its range at ss.
     - covered in the study, open for the channel
   * - 4
     - The channel bench pushed 10 uA into IBIAS while the bias block sinks it, so a channel built to one breaks on the other.
     - high
     - A PMOS diode at IBIAS near 2.1 V, the bench source as ``Ibias IBIAS VSS 10u``, and the bias outputs measured sinking from 2.1 V.
     - The channel's operating point on the ideal sink, then the four-channel block on the real reference. The channel's supply bench (``signoff run signoff/csa.toml``) holds IBIAS at 2.110 V at tt with ``Ibias IBIAS VSS 10u``, and OUT on its 0.6 V baseline. The four-channel block is not built.
     - covered for the channel, open for the four-channel block
   * - 5
     - A beta multiplier sized for 10 uA at tt gives 10.9 to 11.5 uA at ff and 0 C, so four channels of 2.7 mA draw 12.6 to 12.9 mA against the 12.2 mA row.
     - high
     - A channel budget of 2.4 mA at tt and under 2.6 mA at ff on an ideal 10 uA, and a reference whose resistor TC is compensated or whose crossing is listed.
     - The quad operating point at ff and 0 C, and the reference's shortest bench at ff, 70 C and 3.135 V.
     - open, the reference is not built
   * - 6
     - The reference started from supply ramps at every corner with its start-up device deleted, so the ramp rows could not tell a working start-up circuit from a missing one.
     - high
     - A held-start row with the loop forced to zero through the operating point, a row on the start-up branch current once settled, and a planted fault that deletes the start-up device.
     - The fault fails only startup_held, and the clean reference passes it at all three corners.
     - open, the reference is not built
   * - 7
     - With Cf doubled the tail stays above 1 % for over 10 us, FW1%M has no crossing in a short transient, the run is voided and spec:gain is never judged.
     - medium
     - A 20 us transient, FW1%M in the bench's may_fail, and the Rust measure failing fw1pm_ns alone on a missing edge.
     - The cf_doubled fault fails spec:gain near 2.35 mV/fC with no voided run, and shaper_r_doubled fails spec:tp alike. In ``signoff run signoff/csa.toml`` on the four-stage cell cf_doubled reads 2.414 to 2.636 mV/fC over the 40 samples and shaper_r_doubled 158.7 to 173.5 ns, each outside its row with no voided run. The pulse bench's search for the peak starts 20 ns before the highest sample, since with the paced time step a peak past 240 ns, as with the doubled shaper resistor, left 17 of 40 runs of that fault with no tp. On this cell the doubled Cf's tail falls back within 1 % after about 7.5 us, so FW1%M is measured, and the may_fail path was tried on a 3 us copy of the pulse bench, where fw1pm_ns had no value and the gain was still judged at 2.50 mV/fC.
     - covered on the schematic
   * - 8
     - Eleven charges 2 us apart leave 513 fC on Cf when the 360 fC charge arrives, so the linearity row fails for the bench's sake, and overload was never simulated.
     - high
     - Charges at least 25 us apart, an overload bench at 720 fC and 2.16 pC, and a stretch row on the recovery from 2.16 pC.
     - The overload bench at three corners, and lin with each charge from the operating point. In ``signoff run signoff/csa.toml`` on the four-stage cell the recovery from 2.16 pC takes 4.41 to 8.02 us and from 720 fC 0.44 to 0.73 us. The linearity bench runs each of its eleven charges in its own transient from the operating point, so none is left on Cf, in place of one record with the charges 25 us apart.
     - covered on the schematic
   * - 9
     - The CI budget gave 57 of 60 minutes to the build and the four sign-off runs and none to the faults and the tests.
     - medium
     - A budget with lines for tests and faults that ends at 50 minutes, wall times printed by the CI script, and finger count, time step and pulse spacing chosen for the cost.
     - A whole CI run on a 2-core machine, faults included, within 50 minutes, before the channel's rows land. The CI script prints each step's wall time, and ``make signoff`` the time of each configuration. ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME took 1244 s with the four-stage channel on its schematic, the channel's rows 652 s and its two faults 229 s (Channel csa, section Cost). The channel's extracted view, the reference and the four-channel block are not in it yet.
     - covered on the schematic, open for the extracted view and the blocks to come
   * - 10
     - A wide FET written as one line, ``w=2000 nf=200 l=0.5``, has no model bin, because the 5 V bins stop at 1010 um per instance.
     - high
     - One netlist line per finger, ``w`` of one finger and no ``nf``, which is also how Magic extracts it.
     - ``netlist_has_one_kit_device_line_per_finger`` and ``netlist_width_follows_the_split`` in tests/views.rs, which read mir114's netlist back (14 lines of one finger each, no ``m=``), and lvs of mir114 in ``signoff run signoff/prims.toml``, where 14 extracted fingers match 14 lines. The channel's netlist has one line per finger (``netlist_holds_kit_devices_one_line_per_finger_with_every_port_connected`` in tests/block.rs), and its benches run on it in ``signoff run signoff/csa.toml``.
     - covered
   * - 11
     - The MIM model adds 0.15 um to each side of a plate, so a 5 um unit is 6 % above its drawn area and the carray row was ambiguous.
     - medium
     - The carray row compares with the kit model's value for the drawn unit.
     - The carray bench at tt in ``signoff run signoff/prims.toml``: the array reads 2.58 % above four times the model's 53.045 fF for a drawn 5 um plate, against the 5 % row, while the drawn area alone reads 5.74 % below the model.
     - covered

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 12
     - Every channel bench uses 50 pF, the top of the 20 to 50 pF strip range. With Cf = 1 pF the feedback factor rises from 1/53.6 at 50 pF to 1/23.6 at 20 pF, so the loop gain is 2.3 times higher on a short strip, and a CSA that is stable at 50 pF can ring or oscillate at 20 pF while every row passes.
     - high
     - The rows gain_20pf, tp_20pf and linearity_20pf run the pulse and linearity benches at 20 pF, and phase_margin holds the CSA loop to 45 degrees at 20 pF and 50 pF.
     - Those four rows at every corner in the channel's sign-off run. On the four-stage schematic (``signoff run signoff/csa.toml``) the 20 pF gain is 4.40 to 5.66 mV/fC, tp 75.51 to 121.01 ns, linearity at most 0.29 %, and the phase margin at least 84.6 degrees at 20 pF and 92.0 degrees at 50 pF. The extracted view is not drawn yet.
     - covered on the schematic, open for the extracted view
   * - 13
     - The crosstalk rows compared peaks above baseline, but the CSA inverts, so coupling into a neighbour's input gives a negative pulse. 10 fF from channel 2's CSA output to channel 1's input moves channel 1's output by about 17 mV at 360 fC, 1.0 % of full scale, while the positive excursion reads about 0.05 %.
     - medium
     - Crosstalk is the largest absolute deviation from the neighbour's baseline over the whole transient, over channel 2's peak. ``measure pulse`` prints it as ``excursion_mv`` with its sign.
     - The quad's crosstalk bench with a 10 fF coupling capacitor planted once from channel 2's CSA output and once from its shaper output, which give pulses of opposite sign. The measure's own tests pick the larger of a dip and a bump in both orders.
     - open, the four-channel block is not built

Findings of the review of the channel's plan
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 14
     - A plain beta multiplier set to 10.3 uA at tt gives 12.8 uA at ss and 70 C, so ss and not ff is the reference's high corner, and four 2.5 mA channels would draw 12.5 mA there against the quad's 12.2 mA.
     - high
     - The reference holds its outputs within 18 % of nominal at ss, and the quad's supply row is read at ss. The channel's own budget is 2.5 mA at tt and under 2.6 mA at every corner on an ideal 10 uA.
     - The channel's operating point in the stages study (``make study-stages``, bench channel_dc) draws 2.358, 2.352 and 2.377 mA at tt, ss and ff on an ideal 10 uA. The reference's spread at ss and the quad's operating point there are still to run.
     - open, the reference is not built
   * - 15
     - An RC-filtered load gate follows the output through the load's gate-drain capacitance, so the load acts as a conductance of about 250 uS in the shaper's band, the CSA's open-loop gain falls to about 110, and a channel centred at tt fails gain_20pf at ff.
     - high
     - A cascoded load and an open-loop gain of at least 1000 in the shaper's band, which ``size csa`` reports with the charge fraction at 20 pF and 50 pF.
     - The CSA study's loop bench (``make study-csa``) gives 1270, 1114 and 1255 at tt, ss and ff with the filtered, cascoded load, and charge fractions of 0.980 at 20 pF and 0.958 at 50 pF. ``size csa`` prints open_loop_gain and both fractions. On the channel's four-stage schematic the gain is 4.88 mV/fC at tt on 50 pF and 4.99 on 20 pF, 2.3 % apart, and gain and gain_20pf hold at every corner (``signoff run signoff/csa.toml``). Its cascodes of 1000/2 um and 200/0.5 um give 2396 in ``size csa``.
     - covered on the schematic, open for the extracted view
   * - 16
     - RC is 1.14 of nominal at ss and 0.84 at ff, and the amplifiers' delays come on top, so an RC of 100 ns peaks near 125 ns at ss.
     - high
     - RC is sized from the predicted peaking time, with the amplifiers' delays, at equal margin inside 75 to 125 ns at ss and ff.
     - ``size csa`` sizes tau that way from the passives' ratios in data/ and the measured delays. The kit's models under ngspice give a wider spread than the finding assumed, since the xhigh_po model's temperature coefficient is not applied (its body is an equation resistor), so RC is 1.33 of nominal at ss and 0.73 at ff with 5 um MIM plates. For the chosen design the estimate leaves 1.09 ns of margin at ss and ff, and the whole-channel study (``make study-channel``) measures 123.90 ns at ss and 76.09 ns at ff on 50 pF, but 71.35 ns at ff on 20 pF. ``size csa`` now centres tau between ss on the requested strip and ff on the 20 pF strip, with delays fitted from the channel's pulse bench, and on the channel's four-stage schematic (``signoff run signoff/csa.toml``) tp is 124.44 ns at ss on 50 pF and 75.51 ns at ff on 20 pF, 0.56 ns and 0.51 ns inside the row.
     - covered on the schematic with little margin, open for the extracted view
   * - 17
     - signoff supplies the cell and drops a deck's own copy, and a plain deck can load an inner net but not cut it, so a loop deck would measure a hand-made copy or not run.
     - high
     - A command bench with ``cell = "csa"`` whose script splits the amplifier output net of the signed-off netlist and inserts Tian's probe. The generator gives that net a fixed name.
     - The script against a two-pole loop of known phase margin, then the phase_margin row. tb/csa/loop.py gives 62.37 and 45.09 degrees on the two-pole loop of tests/cases/loop against 62.38 and 45.09 in closed form (tests/loop), the same in four stages and flat, and 84.6 to 94.7 degrees on the channel's four-stage schematic at every corner and both strips, where it splits csa_out inside csa_pre.
     - covered on the schematic, open for the extracted view
   * - 18
     - Cf is 11.75 % low at ff, so 360 fC gives 1.92 V, and the gain row allows 2.12 V, so on a 0.9 V baseline the peak would reach 2.82 V, beyond the planned 2.6 V.
     - high
     - A 0.6 V baseline and a class-AB output stage with common-source output devices that reaches 2.75 V at ss and 70 C.
     - The stages study's output stage (``make study-stages``, benches output_stage_dc and output_stage_pulse) gives 2.7491 V for 2.75 V in at ss and 70 C, a largest DC error of 0.89 mV over 0.6 to 2.75 V, and 0.10 % deviation of the pulse peaks from their line over 0.6 to 2.72 V. On the channel's four-stage schematic full scale is 1.96 V at ff above a 0.621 V baseline, and the linearity at ff is 0.28 % on 50 pF (``signoff sim signoff/csa.toml lin --schematic --samples 0 --at cdet=50p``) and 0.29 % on 20 pF (``signoff run signoff/csa.toml``).
     - covered on the schematic, open for the extracted view

Findings of the review of the channel's layout plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 19
     - The channel's sign-off run took 1016 s on 8 cores in a clean-clone CI run, about 68 minutes on 2 cores before extraction, against 25 minutes for its rows and faults. A pulse run spent 18.4 s on 1591 time points.
     - high
     - At most 500 device lines, a linearity bench of short transients from the operating point, fewer forced time points, and the run measured on 2 cores on the schematic before any stage is drawn.
     - The channel has 434 devices in four stages (``channel_holds_at_most_500_device_lines`` in tests/block.rs), the linearity bench runs eleven transients of 300 ns from the operating point, and the benches pace their time step, each held to a run at ten times finer steps (``make bench-steps``, in each deck's comment). A pulse run at tt now takes 2.7 s on one core, 278 time points. ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME took 1244 s, of which the channel's run took 882 s (Channel csa, section Cost). The run on the extracted view is still to come.
     - covered on the schematic, open for the extracted view
   * - 20
     - 442 of the 466 nodesets named nodes below the top level, many inside kit devices, which a flat extracted netlist does not have. loop.py failed on ngspice's warning, and the plain decks dropped the nodesets silently.
     - high
     - Nodesets on nets only, in the schematic's form that signoff maps to the flat names (x1/n becomes x1_n), mapped in loop.py as signoff maps plain decks, and a bench that fails where a nodeset finds no node.
     - tb/csa/nodesets.py keeps 127 nets of the four-stage cell's operating point at tt and drops the nodes inside kit devices, and every bench's post script checks each nodeset of its deck against the netlist that signoff supplied (tests/csa). loop.py maps the names on a flat netlist and splits csa_out inside csa_pre or in a flat csa, on the two-pole loop in four stages and flat (tests/loop). In ``signoff run signoff/csa.toml`` every run of every bench passed the check, with no stepping in any log. The loop and pulse benches on the first extracted stage and on csa are still to run.
     - covered on the schematic, open for the extracted view
   * - 21
     - Channels of the quad are mirrored onto a shared rail, so an IBIAS pin on the bottom edge touches its neighbour's and joins two bias outputs.
     - high
     - IBIAS on the right end of the strip, set back from both rails, reached by vertical met5 bias lines.
     - lvs of the quad, and a test that finds IBIAS set back from both rails in the channel's LEF and GDS.
     - open, the channel is not drawn
   * - 22
     - signoff's wiring_fF is the sum over a cell, and Cpz's bottom plate alone would give about 27 fF, which taken as Cs's parasitic shortens tp at ff on 20 pF under the row.
     - medium
     - tau centred on the extracted tp at ss on 50 pF and ff on 20 pF, with any sizing correction taken from the capacitance between A1's summing node and its output in the extracted netlist alone.
     - tp and tp_20pf at every corner on the extracted view. The four-stage schematic leaves 0.56 ns at ss on 50 pF and 0.51 ns at ff on 20 pF.
     - open, the channel is not drawn
