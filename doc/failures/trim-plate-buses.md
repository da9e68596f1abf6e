# Trim: plate buses made the steps uneven

## What failed

The first drawing of gt_trim gave each bit one switch and joined the bottom plates of its units by a
met2 lane and a met1 bus. Extracted (`signoff extract signoff/gt_osc.toml gt_trim`), the plate nets
carried 2.8 fF (plate0) to 62.0 fF (plate5) of wiring, 21 to 31 % of their units' capacitance, and
plate4 and plate5 were coupled by 19.2 fF. A unit that is off floats on its plate, so the share of
each bit that still loads vc was set by its own bus and by whether its neighbours' buses were
grounded. Summed from the extracted capacitors, the steps of C between neighbouring codes came out
at -0.64 to +0.67 of the mean step, against the 0.5 that the row trim_linear allows.

## Cause

A common-centroid bit must spread its units over the array, so its bottom plates need a net that
spans it. That net is the floating node of an off bit, and its parasitic differs from bit to bit and
depends on the state of the nets beside it.

## Fix

A first repair gave every unit square its own switch under its own island, so no plate net left its
unit. Extracted, each plate then carried 1.80 to 1.92 fF, the estimate from the extracted capacitors
gave steps within -0.060 to +0.061 of the mean, and the trimdnl bench with the leaves extracted read
every step between 0.92 and 1.06 C_unit over 30 seeds at tt (2.2 um units). Its 63 switches, though,
made every transient bench of the whole oscillator 1.9 times slower (85 s against 45 s for one 137 us
run at tt, with the rest of the bank an ideal capacitor), which the 30 minutes of CI cannot carry.

The bank now keeps its plates local in groups: bits 2 to 5 are groups of four units, 2 x 2 squares
joined by short met3 bridges on one switch, bit 1 a joined pair and bit 0 a single unit, 17 switches
in all. No plate net leaves its group, every group of four has the same plate, switch and gate-line
crossings, and the groups stand in a common-centroid grid of 2 x 2 sites. Extracted, a group of four
carries 7.47 to 7.71 fF (1.87 to 1.93 fF a unit), the pair 2.08 fF a unit and the single unit 2.23 fF,
and the estimate gives steps within -0.128 of the mean, at 31 to 32, where the single unit and the
pair, which carry a little more per unit, turn off. Run side by side, the 137 us deck took 50 s with
the grouped bank on the schematic and 40 s with the bank replaced by one ideal capacitor. The bench
code drivers, kit inverters at first, took another 7 s of those runs, so each bit now follows vdd or
vss through a 2 kOhm resistor from a controlled source (43 s).
