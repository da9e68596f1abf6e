# One-shot: empty node lost at fast_hot with a lighter rst

## What failed

The second charge attempt of the redraw took load off rst: the reset switch as one finger of 0.84 / 1
in place of two of 0.75 / 1, and the phases' late inverter with a pull-down of L = 2 under a pull-up
twice the minimum in place of L = 4. On the extracted core at fast_hot (freq bench), the 16 nA run
stopped with "no phi1 fall followed by a phi2 rise". The first reset pulse lasted 1314 ns; at the
second, as trip rose, the one-shot's empty node fell from 1.98 V to -0.72 V and stayed there with rst
low, so XEMPTY no longer held the timing node empty, every later pulse lasted about 2 ns, vc kept
0.35 V at the end of each, and the period fell to 5.1 us (scratch copy of the freq deck saving the
one-shot's nodes, fast_hot, extracted core).

## Cause

Not found. A node held at -0.72 V while its pull-up XEMPTYP has its gate at 0 V is no solution of the
circuit, and the same deck with the step capped at 0.5 ns in place of 2 ns ran every pulse at 1316 to
1319 ns. As trip rose, the Miller charge of the rst inverter pulled rst to -0.1 V before it rose,
against -0.015 V with the heavier load of the kept drawing (same deck), and ios dropped from 1.98 to
1.34 V. Each change alone ran at fast_hot (117 % and 115 % extra charge, freq bench), and both
together with the third attempt's shorter NMOS gates on rst ran at every corner.

## Fix

Neither change is kept, because a result that moves with the timestep is treated as a race until its
cause is known. The kept drawing's long runs from a supply ramp are read edge by edge at the three
corners (datasheet, "Long runs").
