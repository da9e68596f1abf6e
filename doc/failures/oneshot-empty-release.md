# One-shot: timing node released before the ios node had emptied

## What failed

The first cut of the emptied start drove XEMPTY from a minimum inverter on rst (nfet_01v8 0.42/0.5,
pfet_01v8_hvt 0.42/0.35). The timing node still started at 147, 166 and 133 mV at 16, 48 and 160 nA at
tt and at 222, 219 and 181 mV at fast_hot (scratch copies of the oneshot block bench, schematic, not
kept in the project).

## Cause

The inverter's output followed rst's own edge and fell within 0.4 ns. XSWITCH conducts well only once
rst is near 1 V, so XEMPTY let go while most of the ios charge was still on its way into the timing node.

## Fix

The inverter's pull-down now passes through a res_xhigh_po resistor (XDELAY, 0.35/60, 440 kOhm at tt),
which holds XEMPTY on for 2.3 to 3.3 ns after rst rises. The timing node then starts between -14 and
13 mV at every corner and supply crossing (oneshot block bench, schematic).

Two long NMOS with their gates at vdd were tried first as the delay, above the inverter's NMOS. Each
emptied the ios node, but each costs the charge of its own channel at every pulse:

| delay device | start voltage, three corners | one-shot charge at 16 nA, tt, beyond the plain inverter |
|---|---|---|
| nfet_01v8 0.42/8 | -24 to -9 mV | 35 fC |
| nfet_01v8 1/20 | -15 to 24 mV | 167 fC |

A resistor placed above the inverter's NMOS has half its capacitance recharged from vdd at every pulse,
3.6 fC more at tt than the same resistor below it, where it is charged from empty alone. The resistor has
margin in length: at 10 um the start stayed within 31 mV of vss, and only at 5 um did it reach 170 mV
(fast_hot at 1.62 V). These comparisons are from scratch copies of the oneshot block bench, schematic,
not kept in the project.
