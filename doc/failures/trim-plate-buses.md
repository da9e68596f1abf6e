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

Every unit square has its own switch under its own island (`cells/gt_trim.spice`, 63 units and 63
switches), so no plate net leaves its unit. The static gate lines trim0 to trim5 run across the array
instead, and each gate strap crosses all six lines so that every unit carries the same metal.
Extracted, each plate carries 1.80 to 1.92 fF (0.46 fF to vss, 0.35 fF to vc, 0.36 fF to its
neighbours, 0.67 fF to the gate lines), and the same estimate gives steps within -0.060 to +0.061 of
the mean. The trimdnl bench with the leaves extracted reads every step between 0.92 and 1.06 C_unit
over 30 seeds at tt (2.2 um units).
