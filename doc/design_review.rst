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
       ff, 70 C, 1.62 V (2.84 and 3.34 kOhm, ramp block bench at slow_cold and
       at fast_hot with the supply at 1.62 V, schematic), so the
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
     - The gate node is held to 2.35 pF at tt and 2.44 pF at slow_cold at
       160 nA (mirror block bench, schematic)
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
       core uses hvt PMOS. The comparator reads the slow x with a PMOS into a
       diode load, mirrored back onto x, so no path fights it while x moves.
     - Stretch row extra_charge, printed at every corner: 61 % at tt, 47 % at
       slow_cold and 89 % at fast_hot (freq bench in ``signoff run``,
       schematic), pending after three recorded attempts.
   * - R8
     - t_os and t_cmp each end on a gate threshold that follows vdd, which
       costs 1.2 to 1.6 % of the period across the supply.
     - Wrong split, row holds.
     - Budget split taken as delays 1.2 %, trip 0.3 %, mirror 0.1 %.
     - Row supply_shift at every process corner.
   * - R9
     - The model had no t_cmp, which is up to 3 % of the 16 nA period.
     - Blocks the model rows.
     - The model keeps t_cmp as its own term, C V_od / (k_chg I - I_leak),
       with the overdrive V_od read where the whole core's ramp passes the
       static trip as rst rises. t_cmp is 10 to 13 % of the 16 nA period
       with the blocks drawn.
     - Rows model16 and model160, 0.14 to 0.34 % at every corner (model
       bench, extracted leaves).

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
     - The drawn core carries the freq bench in its own configuration, with
       f16, ratio and idd16 held there and extra charge printed.
     - ``signoff/gt_osc_core.toml``: DRC, LVS and the function, f16, ratio
       and idd16 rows on the whole extracted core at every corner.
   * - S3
     - The 5 ns gap between phi1 and phi2 is promised but never measured.
     - Sampling charge lost in the interface.
     - The freq bench prints ``gap_ns``, the smaller of both gaps at half the
       supply, at 16 and 160 nA.
     - Row gap of the project, at least 5 ns at every corner.

Review of the first cut
-----------------------

The first cut was run longer than its benches, from a supply ramp, and read edge by edge at 16, 48
and 160 nA at the three corners and their crossings. Every row it met was met again. The cases below
were found, and the comparator gained an rst input to fix them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At tt the clk pulses at 160 nA were 122 to 201 ns wide and the
       periods spread by 2 % (0.7 % at 16 nA). The reset lasted until icmp
       had pulled x back from its undershoot to the clear stack's threshold,
       and the undershoot changed from edge to edge.
     - Period not repeatable, 5 to 20 times the jitter of the stretch row.
     - The comparator takes rst. rst lifts x to vdd through XLIFT and empties
       the sense path, so trip falls 0.7 to 1.8 ns after rst rises and the
       reset width is the one-shot's alone.
     - Project row repeat, 0.016 to 0.032 % (limit 0.1 %), and project row
       clear, 0.7 to 1.8 ns (limit 10 ns), at every corner (``signoff run``,
       schematic). The planted fault with a slow XLIFT fails clear.
   * - F2
     - At fast_hot and 48 nA, and after a 100 us supply ramp at slow_cold and
       fast_hot, clk fired a second time 0.5 to 1.6 us after an edge and the
       phases toggled twice.
     - A spurious edge reaches the timer and the sampling phases.
     - As F1: x is held at vdd by rst, and after a trip x is held low by the
       inverter on x and XHOLD until rst, so no path is armed on a half-way x.
     - Project row spurious, 0 at every corner (edges bench in ``signoff
       run``, schematic).
   * - F3
     - At fast_hot and 48 nA the one-shot's timing node started each pulse at
       0.36 V, from the charge held on the ios node.
     - t_os would move with the layout.
     - The ios node and the timing node are emptied together for 2.3 to
       3.3 ns at the start of each pulse, so the timing node starts within
       14 mV of vss.
     - The oneshot block bench prints the start voltage at 16, 48 and 160 nA
       at every corner and at both supply crossings; project row repeat.
   * - F4
     - R_on, the mirror's gate capacitance, the iin headroom and the charge
       of each block were quoted from runs that the project did not keep.
     - Figures that could not be rerun.
     - Mirror and ramp block benches and a charge bench with each block on
       its own supply.
     - The mirror, ramp and charge benches, named beside each figure in the
       README, the datasheet and this table.
   * - F5
     - Extra charge was 54 to 104 % of C times the swing with one recorded
       attempt, and the datasheet called the charge beyond the two mirror
       branches "a few nanoamps".
     - Stretch row, wrong claim.
     - Two more attempts (the comparator and one-shot, then the phases),
       recorded with the charge bench's split by block. The datasheet states
       the measured current.
     - Stretch row extra_charge, 47 to 89 % (freq bench in ``signoff run``,
       schematic), still pending with its best figure.

Review of the drawn core
------------------------

The leaves were drawn by ``layout/gt_osc.py`` and every locked row was run again with each leaf
extracted, and on the whole extracted core in its own configuration. The cases below were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The phases' master node m, floating through the reset pulse, was
       pulled from 1.31 to 0.70 V by its neighbours' tracks as rst rose, so
       the slave took the same state on every pulse at 160 nA.
     - phi1 stops, dead clock for the sampling phases.
     - The channel's bottom tracks are ordered, so m and mb each lie beside a
       rail and the largest coupling of m to a moving net is under 1 fF.
     - Row function on the extracted leaves and on the extracted core at
       every corner, whose good periods read both phases.
   * - D2
     - Wiring of 4 to 21 fF on every logic net against 0.5 to 5 fF estimated.
       t_os at 16 nA doubled and the one-shot's and the phases' own charge
       grew four to five times.
     - Lower frequency at slow_cold, extra charge two to four times the
       stretch row.
     - Devices reordered so that timing, done and x are short. f16 keeps
       6.7 % above its lower limit at slow_cold on the extracted core.
     - Row f16 on the extracted core. The stretch row extra_charge stays
       pending with its best figure.
   * - D3
     - The drawn core takes 7354 um2 against the 6400 um2 budget.
     - Area over budget by 15 %.
     - None in the first release; repaired by the redraw (C3). The matched
       mirror row, 94 um by 33 um, set the width.
     - ``gt_osc.area_um2`` from the LVS check of the core, now held by the
       project's area row (C3).

Review of the released core
---------------------------

The first release was read as netlists, layout and waveforms and run from a clean clone. Every
binding row was met on the extracted core at every corner; the cases below are what its drawing cost
and where the design stood in its limits. The repairs were made by redrawing every leaf with local
wiring (``layout/gt_osc.py``), and each is covered by the run named beside it. Figures are from
``signoff sim`` on the extracted core (``signoff/gt_osc_core.toml``) or on the extracted leaves
(``signoff/gt_osc.toml``), one corner a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - f16 on the extracted core was 25.05 kHz at tt against 31.25 kHz on
       the schematic, 21.33 kHz at slow_cold (6.7 % above the 20 kHz limit)
       and 30.65 kHz at fast_hot, so a few percent more C on vc or a slower
       one-shot would fail the locked f16 row, and tt sat 24 % below the
       32.768 kHz that the wake-up timer counts.
     - Locked row at risk; the IP is not the clock that the chip counts.
     - The redraw gave back most of the one-shot's t_os and the wiring on
       vc. The trim bank then centres the untrimmed oscillator and trims
       every corner: the main MIM is 18.05 by 11.15 um and gt_trim adds 63
       units of 2.4 um, so at code 32 and 16 nA the drawn core runs at
       31.38 kHz at tt, 4.2 % below 32.768 kHz, which leaves the trim's
       upper half for fast_hot, and 25.48 kHz at slow_cold, 27.4 % above
       the f16 limit (freq bench). The trim bench finds codes 28, 14 and 55
       on the drawn core at tt, slow_cold and fast_hot, within 0.12, 0.10
       and 0.08 % of 32.768 kHz with 28, 14 and 8 codes to spare, and codes
       31, 16 and 58 with the leaves extracted, within 0.50, 0.32 and
       0.14 % with 31, 16 and 5 to spare (``signoff sim`` of the trim bench
       at each corner).
     - Row f16 (locked) at every corner on the extracted leaves and core;
       rows trim_error and trim_spare at every corner in both
       configurations.
   * - C2
     - The charge a period at 16 nA beyond the two mirror branches was
       287 fC on the schematic and about 800 fC on the extracted core
       (159 % of C times the swing at tt, 124 % at slow_cold, 224 % at
       fast_hot, limit 50 %, stretch). Every terminal rose to its own met2
       track, so 4 to 21 fF swung with every logic net; the one-shot's t_os
       at 16 nA doubled from 882 to 1780 ns and its own charge grew from 48
       to 218 fC.
     - The stretch row three times further away once drawn.
     - Every leaf is redrawn on logic rows: P and N devices face a channel
       of met1 tracks, series stacks share diffusion, li1 straps join a
       column's nodes, and met2 and met3 run only between leaves. Logic
       nets now carry 0.1 to 6.8 fF in the leaves and rst 21.5 fF on the
       core (82.5 fF before). t_os at 16 nA is 1038 ns extracted against
       882 ns on the schematic (18 % longer), and the one-shot's own charge
       80 fC (oneshot block bench, tt). The charge beyond the two branches
       is 84 % at tt, 64 % at slow_cold and 122 % at fast_hot on the
       extracted core. Two circuit attempts followed, a smaller reset switch
       with a lighter late inverter and shorter NMOS gates on rst; both are
       recorded in the charge note and neither is kept.
     - Stretch row extra_charge at every corner on the extracted core,
       still pending with its best figure; the charge bench's split by
       block; t_os extracted against schematic in the wire-load note.
   * - C3
     - The drawn core took 7354 um2 against the plan's 6400 um2: the matched
       mirror row alone was 94 um by 33 um, and the MIM stood beside the
       circuits.
     - Area budget missed before the trim bank and the register are added.
     - The MIM lies over the mirror's matched units, which carry only the
       quiet nets iin, ain, achg and vdd and the ichg node that is vc
       itself; no logic stands under it. The logic leaves share one row
       under the mirror. The core is 101.4 um by 27.9 um, 2828 um2, and
       5055 um2 with the trim bank on top.
     - Project row area in ``signoff/gt_osc_core.toml`` (gt_osc.area_um2
       from the LVS check of the core), met.

Review of the trim, range and control plan
------------------------------------------

The plan for the trim bank, the register that applies a code and the fast range was reviewed before
any of it was designed, by hand from the kit's model, Liberty and extraction rules, against the
released core's measured figures. Each case below is marked with the part of the plan that covers
it. Only the trim bank is built in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the fast range C on vc cannot fall below what is not the MIM (the
       comparator's gate, the charging drain, the reset switch and the
       wiring, about 128 fF at tt on the first release), so with one
       charging copy the factor between the ranges is at most 5.6 at 16 nA
       and 5.1 at 160 nA at fast_hot.
     - The fast range fails its factor whatever its MIM.
     - A second charging copy of k = 1 is switched onto vc in the fast
       range, and C there is about 245 fF at tt, of which at most 170 fF is
       what stays with the plates released.
     - The fast range, not built: fast_factor at every corner, and the model
       bench reading C on vc with the plates released.
   * - T2
     - The one-shot's fixed part and the comparator's own delay do not
       shrink with C, so at 160 nA they are 14 to 19 % of the fast period
       and the fast ratio falls to 6.5 to 6.9 at fast_hot.
     - The fast range fails its ratio.
     - Delays that do not scale with I are held to 40 ns at 160 nA in the
       fast range at every corner, and the model fits Q_os and t_fixed in
       both ranges.
     - The fast range, not built: fast_ratio at every corner, and the
       oneshot block bench printing t_fixed in both ranges.
   * - T3
     - A trim of the charging current by binary current legs at the
       charging copy's length puts a sigma of 0.51 LSB on the step from 31
       to 32, and the two smallest legs are narrower than the kit's
       narrowest PMOS bin.
     - trim_linear fails on every run.
     - The trim is a binary bank of MIM unit squares on vc, each switched at
       its bottom plate, which costs no current and no decoder. Built here
       (gt_trim) with a switch under every unit, so that each off unit
       carries the same plate parasitic. The kit's model gives the 2.4 um
       unit a sigma of 0.18 %, smaller than the 2.8 % over the square root
       of the area that the plan assumed, and the steps are set by the
       parasitics rather than by matching.
     - The trim bank: trim_linear (trimdnl bench, 30 seeds at tt, leaves
       extracted), every step between 0.86 and 1.11 C_unit. The planted
       fault with bits 0 and 1 swapped fails it (2.06).
   * - T4
     - A code applied at clk's rising edge releases a bottom plate 1 to 2 ns
       after rst starts to rise, with 0.2 to 0.45 V still on the unit. Once
       vc empties, the plate sits below vss, forward-biases its switch and
       returns about 230 fC over many periods.
     - change_settle fails at fast_hot, and a plate is released charged.
     - The register applies every code at clk's falling edge, after vc has
       been held at vss for the whole reset. In this release trim_in drives
       the switches directly and must be held static while the oscillator
       runs.
     - The register, not built: change_settle at every corner and the
       planted rising-edge fault.
   * - T5
     - Seven kit flops clocked every period take about 158 fC of internal
       energy and 22 fC on their clock pins, which puts the fast range at
       16 nA near 323 nA against 300 nA and leaves the slow range no margin.
     - fast_idd16 fails, idd16 loses its margin.
     - The register's flops are clocked through one kit clock gate, enabled
       only when an input differs from the register, and the supply budget
       counts the gate's 22 fC a period.
     - The register, not built: idd16 (locked) and fast_idd16.

Review of the trim bank
-----------------------

The bank was drawn, extracted and run at each corner before the release. The cases below were found
on the way, each with its failure note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With one switch a bit and plate buses across the array, the plate
       nets carried 21 to 31 % of their units' capacitance and coupled to
       each other, so steps of C ranged from -0.64 to +0.67 of the mean
       step (estimate from the extracted capacitors).
     - trim_linear fails.
     - Plates kept local: bits 2 to 5 in groups of four units on one
       switch, bit 1 a pair and bit 0 a single unit, with the static gate
       lines crossing the array instead. A switch under every unit was
       tried first and made every transient bench 1.9 times slower (failure
       note "Trim: plate buses made the steps uneven").
     - trim_linear on the extracted bank.
   * - B2
     - C on vc read at 10 Hz counted part of every off bit as on, through
       its switch's subthreshold conductance, and under mismatch the steps
       read -1.4 to 4.2 C_unit.
     - A false reading of the bank and of the model's C.
     - trimdnl and the model's capacitance deck read C at 10 kHz, near
       1/(pi T) for the ramp (failure note "Trim: C on vc read at 10 Hz
       counts off bits as on").
     - trim_linear; rows model16, model160 and model_trim.
   * - B3
     - With 2.2 um units fast_hot needed code 64.6, beyond the bank, while
       code 32 had to stay within 5 % of 32.768 kHz at tt.
     - trim_error and trim_spare fail at fast_hot.
     - 2.4 um units and a smaller main MIM. The step at slow_cold is then
       1.6 to 1.7 % of f, so the trim resolves slow_cold parts to 0.85 % in
       the worst case, beyond the 0.5 % of trim_error; the three corners
       meet the row by where their targets fall, and tt with the leaves
       extracted at 0.498 % (failure note "Trim: the range ran out at
       fast_hot").
     - trim_error and trim_spare at every corner, leaves and core.
   * - B4
     - The model took V_od at code 32 for every code, so t_cmp scaled with
       C, and at codes 0 and 63 it missed the transistors by up to 4.0 %
       at fast_hot (model_trim, limit 3 %).
     - model_trim fails at tt and fast_hot.
     - A steeper ramp passes further beyond the trip within the
       comparator's own delay. The model bench now drives the comparator
       and one-shot with ideal ramps of the slopes of codes 0, 32 and 63 and
       takes the ratio of each overdrive to code 32's; the model scales
       V_od along the code by it.
     - model_trim at every corner (model bench, leaves extracted).
   * - B5
     - 0.5 % of 32.768 kHz was stated for every part but holds only at the
       bench sink's current, 1 % above 16 nA.
     - Misleads a user.
     - Documents give half a step, 1.13 to 1.73 %.
     - Documents only.

The centring moved C on vc at code 32 from 1053 to 962 fF at tt (model bench, leaves extracted), and
its effect on the figures that follow C is small. Drift from 0 to 70 C is 14.0, 13.5 and 14.4 % at tt,
slow_cold and fast_hot (temp bench, leaves extracted), against 14.2, 13.7 and 14.7 % before. The jitter
estimate is 0.054, 0.047 and 0.066 % against 0.058, 0.050 and 0.073 %, because the charging copy's
noise is integrated over a shorter ramp. The ratio f(160 nA) / f(16 nA) is 8.01, 8.20 and 7.62 against
8.01, 8.21 and 7.62 (freq bench, leaves extracted). The charge beyond the two mirror branches is the
same in fC, so its share of C times the swing grows with the smaller C: 91, 68 and 134 % on the
extracted core against 84, 64 and 122 %.
