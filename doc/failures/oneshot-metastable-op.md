# One-shot: operating point at the balance of the latch

## What failed

At fast_hot the testbench's operating point, taken with trip low, converged with idle at 0.80 V and
rst at 0.83 V. The DUT drew 22 uA at that point, and the supply charge meter started from a large
offset, so q16_fc read -78 pC.

## Cause

The latch has a valid DC solution at its balance point, and with trip low nothing pushes the solver
away from it. The transient then resolves it within nanoseconds, so the function was unaffected.

## Fix

The testbench holds trip high for its first 100 ns (10 ns at 160 nA), which makes the operating point
unique, and gives each charge meter a 1 GOhm path to ground so that the meter nodes have a DC solution
with gmin at 1e-15 S. Any bench that includes gt_oneshot with trip low at time zero should start from
a supply ramp or with trip high.
