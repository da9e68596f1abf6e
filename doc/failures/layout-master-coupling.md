# Layout: the phases' master node pulled down by its neighbours

## What failed

The first drawing of gt_phases gave its channel tracks in the order the devices met them. With every
leaf extracted, the freq bench at tt stopped at 160 nA with "no phi1 fall followed by a phi2 rise":
the slave took the same state on every pulse, so phi2 rose every period and phi1 never.

## Cause

The master nodes m and mb float while rst is high and carry the state into the slave's write. As rst
rose, rstlateb and phi2 fell, and m, high at 1.31 V, followed them down to 0.70 V through 1.75 fF of
coupling to the rstlateb track and 0.86 fF to the phi2 track, against about 10 fF in all on m. At
0.70 V the write device XQBWRITE no longer pulled qb down against the hvt pull-up, so qb sagged to
1.64 V and the slave kept its state (scratch run of the freq deck at 160 nA, tt, extracted leaves).
The schematic's estimate was 0.5 fF on m, with no coupling.

## Fix

The layout script takes an order for the bottom tracks of each channel. In gt_phases m lies next to
vss and mb between vss and vdd, so each master node is flanked by a rail. The largest coupling of m
to a moving net fell under 1 fF, to mb, which moves the other way, and the freq bench at tt and
slow_cold toggles on every pulse at 16 and 160 nA (extracted leaves). The same order keeps the
comparator's x and the one-shot's timing and done nodes next to vss.
