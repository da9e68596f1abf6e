# Kit: pfet_01v8_hvt at W = 0.42 um, L = 0.5 um conducts far too much at ss

## What failed

With every hvt PMOS of the latch drawn at 0.42/0.5, the freq bench at slow_cold gave no clk edge. The
comparator set and cleared itself every few microseconds with vc held at 0, trip stayed high most of
the time and rst never ended. A direct ngspice run of the same deck stops with "Fatal: Dsub = -0.14 is
negative" in the parameter check of bin 46 of the hvt PMOS model; the signoff runs skip that check.

## Cause

The model bin that holds the hvt PMOS at 0.42/0.5 gives wrong currents at ss. sizing/comparator.py
measures 11 nA at |VGS| = 0.4 V, 0 C, against 0.36 pA for 0.42/0.35 and 5 fA for 0.84/0.5. After each
clear the set stack and the inverter on state then conducted with x near 1.2 V, so state rose again.
At tt and fast_hot the same bin behaves like its neighbours.

## Fix

The hvt PMOS of the comparator are drawn at 0.42/0.35, as in the one-shot, and the output PMOS at
0.84/0.5. The freq bench at slow_cold then runs with eight good periods.
