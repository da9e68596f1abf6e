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

A node held at -0.72 V while its pull-up XEMPTYP has its gate at 0 V is no solution of the circuit: the
solver had lost the circuit there. The same deck with the step capped at 0.5 ns in place of 2 ns ran
every pulse at 1316 to 1319 ns. The node that went wrong, empty, feeds the pulldown node of the folded
delay resistor, which was then drawn as eleven separate devices with small nodes between them; a long
run of the kept drawing stopped at the same place (failure note "One-shot: the folded delay resistor
stopped a long run"). As trip rose, the Miller charge of the rst inverter pulled rst to -0.1 V before
it rose, against -0.015 V with the heavier load of the kept drawing (same deck), and ios dropped from
1.98 to 1.34 V, which is the step the solver did not get through.

## Fix

The resistor is drawn as one body. With it, the same attempt ran at fast_hot with every period good
(116.96 % extra charge, freq bench on the extracted core with the strip-fed plate). The attempt is
still not kept, for the reasons in the failure note "Supply charge beyond the mirror branches: six
attempts".
