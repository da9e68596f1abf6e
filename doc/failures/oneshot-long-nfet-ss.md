# Kit: nfet_01v8 at W = 0.42 um, L = 20 um fails its operating point at ss

## What failed

A trial testbench drove trip from an inverter of nfet_01v8 and pfet_01v8, each 0.42/20, to make a slow
edge. At slow_cold the operating point failed with a singular matrix at the source of the NMOS, and the
run stopped with "timestep too small". The same inverter alone, with no other circuit, fails the same
way.

## Cause

This is in the kit's model at that size and corner, not in the circuit. A single nfet_01v8 of 0.42/20
with a resistor load fails the same way at slow_cold and solves at tt and fast_hot. At slow_cold,
0.42/8 and 1/20 devices solve normally.

## Fix

No testbench or cell of gt_oneshot uses nfet_01v8 at 0.42/20. For a weak NMOS, use L = 8 um or shorter
in series, or a width of 1 um at L = 20 um.
