# One-shot: pulse width depends on the time step

## What failed

The block testbench first ran its 16 nA transient with a 5 ns maximum step. The printed t_os was
1.09 us at tt and 0.68 us at fast_hot, 6 and 12% longer than with a 1 ns step.

## Cause

The end of the pulse is set by an exponentially growing detector current, and the coarse steps
integrated the discharge of done too slowly.

## Fix

The testbench uses a 1 ns maximum step at 16 nA and 0.2 ns at 160 nA. A 0.3 ns step at fast_hot moved
t_os by a further 0.4% only.
