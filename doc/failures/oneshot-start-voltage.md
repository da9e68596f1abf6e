# One-shot: timing node started each pulse from the ios charge

## What failed

Run longer than its benches, the oscillator at fast_hot and 48 nA started each one-shot pulse with the
timing node at 0.36 V, so only about 0.17 V of ramp was left to the detector. The block testbench, once
its ios source had the drain of the gt_mirror copy (pfet_01v8, 2.5/6), showed the same with the
previous cell at every corner. The timing node 5 ns after rst rose was at 261, 296 and 352 mV at 16, 48
and 160 nA at tt, 318, 359 and 424 mV at fast_hot and 211, 245 and 292 mV at slow_cold (a scratch copy
of the oneshot block bench with the previous cell, schematic, not kept in the project). t_os at 16 nA
then ran from 460 ns at fast_hot to 1465 ns at slow_cold.

## Cause

Between pulses the ios copy has no current path, so its drain rises to vdd with the device in triode.
When XSWITCH closed at rst's rise, the charge on that drain, about 6 fC at tt with the channel charge of
the copy, was shared into the timing node at once. t_os then depended on the ratio of that parasitic
charge to the timing capacitance, which the layout will move, and the ratio grows with the current and
at fast_hot.

## Fix

XEMPTY is now gated by empty, an inverted and delayed copy of rst, instead of by idle. XSWITCH closes at
rst's rise while XEMPTY still holds the timing node, so the ios node empties through both devices in
0.2 to 0.5 ns, and XEMPTY lets go 2.3 to 3.3 ns after rst rises. Between pulses ios still has no path,
so the copy does not draw its current for the whole period. The timing node now starts within 14 mV of
vss at 16, 48 and 160 nA at every corner and at both supply crossings (oneshot block bench, schematic).
The start is measured where empty falls through a tenth of vdd, so at 160 nA it includes a few
millivolts of ramp.
