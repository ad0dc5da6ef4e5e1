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
     - .noise at tt on the channel's schematic with each device's share, the load mirror under 500 e-, then the enc and enc_estimate rows over 40 samples.
     - open, the channel is not built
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
     - The lin bench at tt with the 360 fC peak set against the buffer's range.
     - open, the channel is not built
   * - 4
     - The channel bench pushed 10 uA into IBIAS while the bias block sinks it, so a channel built to one breaks on the other.
     - high
     - A PMOS diode at IBIAS near 2.1 V, the bench source as ``Ibias IBIAS VSS 10u``, and the bias outputs measured sinking from 2.1 V.
     - The channel's operating point on the ideal sink, then the four-channel block on the real reference.
     - open, the channel is not built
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
     - The cf_doubled fault fails spec:gain near 2.35 mV/fC with no voided run, and shaper_r_doubled fails spec:tp alike.
     - open, the channel is not built
   * - 8
     - Eleven charges 2 us apart leave 513 fC on Cf when the 360 fC charge arrives, so the linearity row fails for the bench's sake, and overload was never simulated.
     - high
     - Charges at least 25 us apart, an overload bench at 720 fC and 2.16 pC, and a stretch row on the recovery from 2.16 pC.
     - The overload bench at three corners, and lin at 25 us spacing.
     - open, the channel is not built
   * - 9
     - The CI budget gave 57 of 60 minutes to the build and the four sign-off runs and none to the faults and the tests.
     - medium
     - A budget with lines for tests and faults that ends at 50 minutes, wall times printed by the CI script, and finger count, time step and pulse spacing chosen for the cost.
     - A whole CI run on a 2-core machine, faults included, within 50 minutes, before the channel's rows land. The CI script prints each step's wall time now. Only the primitives' run exists so far.
     - open, the channel's and the faults' runs are not built
   * - 10
     - A wide FET written as one line, ``w=2000 nf=200 l=0.5``, has no model bin, because the 5 V bins stop at 1010 um per instance.
     - high
     - One netlist line per finger, ``w`` of one finger and no ``nf``, which is also how Magic extracts it.
     - ``netlist_has_one_kit_device_line_per_finger`` and ``netlist_width_follows_the_split`` in tests/views.rs, which read mir114's netlist back (14 lines of one finger each, no ``m=``), and lvs of mir114 in ``signoff run signoff/prims.toml``, where 14 extracted fingers match 14 lines. The channel's pulse bench with ``--schematic`` is still to run.
     - covered for the primitives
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
     - Those four rows at every corner in the channel's sign-off run.
     - open, the channel is not built
   * - 13
     - The crosstalk rows compared peaks above baseline, but the CSA inverts, so coupling into a neighbour's input gives a negative pulse. 10 fF from channel 2's CSA output to channel 1's input moves channel 1's output by about 17 mV at 360 fC, 1.0 % of full scale, while the positive excursion reads about 0.05 %.
     - medium
     - Crosstalk is the largest absolute deviation from the neighbour's baseline over the whole transient, over channel 2's peak. ``measure pulse`` prints it as ``excursion_mv`` with its sign.
     - The quad's crosstalk bench with a 10 fF coupling capacitor planted once from channel 2's CSA output and once from its shaper output, which give pulses of opposite sign. The measure's own tests pick the larger of a dip and a bump in both orders.
     - open, the four-channel block is not built
