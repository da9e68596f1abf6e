# One-shot: charge stored on the ios node

## What failed

With the one-shot fed by the present gt_mirror in place of the testbench's mirror, t_os fell from
about 1.0 us to 0.29 us at 16 nA and from about 126 ns to 23 ns at 160 nA, at tt. slow_cold and fast_hot give
the same collapse.

## Cause

Between pulses the ios path is blocked, so the mirror's output rises to vdd with its copy in triode.
When XSWITCH closes, the charge stored on that node and on the copy's cascode node flows into the
timing node at once. Every femtocoulomb of it shortens t_os by 125 ns at 16 nA and 12.5 ns at 160 nA,
whatever the size of the timing capacitor. The testbench's copy (pfet_01v8_hvt, 1/4, no cascode)
shares about 3 fC, part of which XSWITCH adds. The gt_mirror copy (12/12 under a 12/1.5 cascode) shares
about 6 fC more.

## Fix

None in the one-shot yet. Its t_os holds only if the ios node carries about 1 fF beyond XSWITCH, as on
the testbench, so the ios copy should be a small device without a cascode, wired close to the one-shot.
A small copy at a short length is not enough by itself: a pfet_01v8 of 2/2 tried in its place gave
23 nA instead of 8 nA. The alternative in the one-shot is to hold the timing node empty for a fixed
10 to 20 ns after XSWITCH closes, so that the stored charge goes to ground. That would add a delay that
does not scale with I and would still cost the stored charge from the supply on every pulse.
