# One-shot: set device at L = 0.15 held rst half-way in the comparator bench

## What failed

With every logic NMOS of the one-shot at L = 0.15, the comparator block bench printed no figure at
16 nA at tt. trip stayed at 0.72 V, the balance point of the comparator's latch where the bench's
operating point leaves it, and rst wandered between 0.7 and 1.0 V for the whole 140 us run. The reset
switch then held vc near vss, so the ramp that normally resolves the comparator never started.

## Cause

With trip at 0.72 V, XSET and XTRIPUP both conduct. At L = 0.15 XSET was strong enough that, at the end
of a pulse, XEXPIREDUP and XTRIPUP could not lift idle past the rst inverter's threshold, and the latch
settled with idle and rst between the rails. At L = 0.5 the pulse ends, rst falls and the ramp takes
the comparator off its balance, as with the previous cell.

## Fix

XSET is back at L = 0.5. Its gate is on trip, so the one-shot's own charge per pulse does not change.
The comparator bench runs again at tt, slow_cold and fast_hot with the same trip levels as before. A
trip held near 0.65 V at slow_cold by a DC source can still stop the latch half-way (scratch runs,
schematic, not kept in the project), because the latch is set by trip's level.
