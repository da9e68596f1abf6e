# Comparator: latch state left between the rails after the clear

## What failed

In a first cut of the latch, the pulses on x were enabled by inverse, one gate after state, and the
stacks were armed by trip. In a loop run at tt the comparator then drew about 5 nA through the whole
ramp. x stayed near 1.76 V instead of the supply and state sat at 0.44 V.

## Cause

The pull-up pulse ended as soon as inverse rose, with x only at 1.08 V. The set stack was armed a gate
later while x was still low enough to turn on its hvt PMOS, and state crept up from 0.12 V. With state
above V_T the pull-down pulse device took part of icmp from x, which held x down and the set PMOS on.
This equilibrium held for the whole ramp, and the inverter on state conducted through it. With the
stacks armed by trip, state also reached only 1.1 V after the set.

## Fix

The pulses are now enabled by idle, three gates after state, and the stacks are armed by hold, a gate
after that. Each pulse then leaves x at a rail before the opposite stack is armed, and state has four
gate delays to reach the rail. The same run draws no current during the ramp beyond leakage. Pulse
devices of low V_T were also tried. They moved the comparator charge from 65 to 72 fC at tt and did
not help at slow_cold, so the standard and hvt devices stay.
