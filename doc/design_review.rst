Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan, and who worked concrete cases through it by hand
from the kit's model parameters. A second round of cases came later from a
reading of the plan and the specification. The table keeps each failing case,
how serious it was, what was changed, and the test or run that now covers it.
A run marked pending is listed in ``signoff/pending`` until it passes.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 160 nA the reset pulse shrinks to about 100 ns while R_on C of a
       25 kOhm switch stays above 30 ns, so C keeps tens of mV when rst falls
       and f160 runs several percent fast.
     - Moves the ratio and the 160 nA model figure.
     - Reset switch sized for R_on at most 7 kOhm at slow_cold and 10 kOhm at
       ff, 70 C, 1.62 V (2.9 and 3.4 kOhm in scratch runs of the switch alone on the schematic,
       not kept in the project), so the
       pulse lasts more than five R_on C. The model takes Vrst from a block
       run.
     - ``freq.vc_reset_mv``; rows ratio and model160; the crossing run at ff,
       70 C, 1.62 V.
   * - R2
     - No bench printed ``freq.good_periods``, so the two function rows had no
       figure.
     - Blocks two binding rows.
     - The freq bench prints ``good_periods`` from the product reader of rail
       levels, alternation and overlap.
     - Known-answer cases in ``tests/test_measure.py`` (overlap, a phase at
       mid-rail, phases that do not alternate, a truncated waveform that must
       fail); rows function_tt and function.
   * - R3
     - With n = 1.4 the trip rises 96 to 114 mV per decade at 70 C, so the
       ratio at fast_hot falls to 7.2 to 7.7.
     - Risks the ratio row.
     - fast_hot is the design case. The comparator device works in weak
       inversion and delays that do not scale with I are kept short.
     - Row ratio at fast_hot, 7.56 (freq bench in ``signoff run``,
       schematic). The comparator block bench prints ``trip_decade_mv``, 113 mV
       at tt, 103 mV at slow_cold and 127 mV at fast_hot (``signoff sim``,
       schematic). That is above the 100 mV planned for 70 C. By hand the
       device's inversion coefficient is near 0.05 at 16 nA and so near 0.5 at
       160 nA, where the log law no longer holds. The ratio row still holds.
   * - R4
     - A mirror sized for 1 % matching puts 3 to 5 pF on its gate node, which
       settles too slowly during the 10 us supply ramp at 160 nA.
     - Risks the startup row.
     - The gate node is held near 2.3 pF (a scratch AC run of the mirror alone
       at tt on the schematic, not kept in the project)
       with only the input and charging devices at the matched size. The
       startup bench runs 16 and 160 nA and prints the worse; the step bench
       records settling. During the ramp the gate node rises with vdd and
       only I pulls it down, so the first good period starts 3.7 to 4.0
       periods after the ramp begins at 160 nA (startup bench in
       ``signoff run``, schematic, all three corners).
     - Row startup; ``step.settle_periods``.
   * - R5
     - The old tt target with the old process spread gave 48 to 51 kHz at
       fast_hot, and the stated MIM was 1.37 pF.
     - Risks f16.
     - tt target near 30 kHz, with the spread taken from kit runs of the
       trip device and the MIM corner.
     - Row f16 at every corner.
   * - R6
     - At a 0.40 V trip the log term adds to dV_TN/dT, giving 23 to 24 %
       drift.
     - Row at risk.
     - The trip sits near 0.47 to 0.5 V at tt with C near 1 pF.
     - Row temp_drift at every corner.
   * - R7
     - The old current table put 16 nA beyond the mirror branches, over 100 %
       of C times the swing, and minimum gates leak about 0.9 nA each when
       hot.
     - Stretch row.
     - Every gate that sees a slow edge is starved or regenerative, and the
       core uses hvt PMOS and NMOS of L 0.5 um or more. The comparator reads
       the slow x with a latch whose two stacks are never armed together.
     - Stretch row extra_charge, printed at every corner: 72 % at tt, 54 % at
       slow_cold and 104 % at fast_hot (freq bench in ``signoff run``,
       schematic), pending.
   * - R8
     - t_os and t_cmp each end on a gate threshold that follows vdd, which
       costs 1.2 to 1.6 % of the period across the supply.
     - Wrong split, row holds.
     - Budget split taken as delays 1.2 %, trip 0.3 %, mirror 0.1 %.
     - Row supply_shift at every process corner.
   * - R9
     - The model had no t_cmp, which is up to 3 % of the 16 nA period.
     - Blocks the model rows.
     - The model is to measure t_cmp on a comparator run with a ramp of the
       real slope.
     - Rows model16 and model160 (pending with the model).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A one-shot that answers only to trip's rising edge stops for good if
       one edge is lost, for example with vc at vdd, trip high and rst low
       during a slow power-up.
     - Dead clock.
     - rst is set by trip's level and ends only when t_os has elapsed and
       trip has fallen.
     - ``recover.recover_periods`` (starts with vc at vdd, trip high, rst
       low) and ``startup.start_late_periods`` (current arrives after the
       supply), each held to five periods by a row of the project.
   * - S2
     - Rows specified as extracted are judged on leaf cells extracted one by
       one, without the wiring between blocks.
     - Rows could pass while the drawn core misses them.
     - The drawn core is to carry the freq bench in its own configuration,
       with f16, ratio, idd16 and extra charge held there.
     - Pending until the core is drawn.
   * - S3
     - The 5 ns gap between phi1 and phi2 is promised but never measured.
     - Sampling charge lost in the interface.
     - The freq bench prints ``gap_ns``, the smaller of both gaps at half the
       supply, at 16 and 160 nA.
     - Row gap of the project, at least 5 ns at every corner.
