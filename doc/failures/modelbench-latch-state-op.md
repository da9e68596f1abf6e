# Model bench: the comparator's latch found high in an operating point

## What failed

On the redrawn leaves, extracted, the model bench at tt stopped at its 1.98 V point with "trip is high at
point 0 of the 16 nA capacitance sweep" (`signoff sim signoff/gt_osc.toml model --corner tt`). The
same deck had read trip low at every point on the earlier drawing and on the schematic.

## Cause

With rst low, the comparator's latch holds either state, and the deck picks x high and trip low with a
nodeset. The first Newton run of the operating point did not converge in ngspice's default 100
iterations, and the gmin stepping that followed started afresh without the nodeset and settled in the
latch's other state. Rerun by hand with the same deck, 1000 iterations (itl1) converged from the
nodeset to trip low.

## Fix

The trip and capacitance decks of gtosc.modelbench set itl1=1000. The check that every point reads
trip low stays, so a point that still lands in the wrong state stops the bench.
