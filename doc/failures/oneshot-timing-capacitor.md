# One-shot: MIM timing capacitor spread t_os across the corners

## What failed

Once the timing node started from vss, t_os with a 2 x 2 um MIM ran from 864 ns at fast_hot to 1440 ns
at slow_cold at 16 nA, and from 113 to 180 ns at 160 nA (scratch copies of the oneshot block bench,
schematic, not kept in the project). Scaled to the middle, that left about 5% to the ends of the
0.7 to 1.3 us and 90 to 160 ns ranges.

## Cause

t_os is set by the timing capacitance times the detector's trip voltage. The MIM's capacitance falls
by 18% at fast_hot, where the detector also trips lowest (0.47 V against 0.59 V at slow_cold at 16 nA),
so the two errors add.

## Fix

The timing capacitor is a pfet_01v8 of 1 x 1 um, its gate on the timing node and its source, drain and
well on vdd. Its capacitance at 0.3 V on the gate is 7.6 fF at tt, 7.3 fF at slow_cold and 7.7 fF at
fast_hot (one-shot sizing table), so it no longer adds to the detector's spread. Note that it is not
linear. It falls toward the top of the ramp as the channel weakens, most at slow_cold and the low
supply (4.3 fF at 0.7 V, slow_cold, 1.62 V), which offsets part of the detector's higher trip there.
t_os is now 872 to 1138 ns at 16 nA and 113 to 143 ns at 160 nA over the three corners and the two
supply crossings (oneshot block bench, schematic). Between 1.62 and 1.98 V it moves by under 1% at 16 nA
and by up to 3.4% at 160 nA, at either extreme corner.
