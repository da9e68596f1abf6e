# Temp and curve benches: timestep too small on the redrawn leaves

## What failed

On the redrawn leaves at fast_hot, the temp bench's run at 70 C and the curve bench's run at 16 nA
stopped at 157.8 us with "Timestep too small", at the body of XREGENON in the one-shot
(`signoff sim signoff/gt_osc.toml temp --corner fast_hot`, and the same for curve). The freq, edges
and supply benches at the same corner ran, and so did a 1.6 ms run of the extracted core from a supply
ramp.

## Cause

Both decks ran at ngspice's default reltol of 1e-3, where the freq and edges benches run at 1e-4. The
redrawn one-shot's stack nodes, such as feedback between XREGEN and XREGENON, carry about 0.1 fF of
wiring besides their junctions, against 4 fF in the first drawing, so they settle within a fraction
of a nanosecond when rst rises. The same deck, run by hand with signoff's start-up file, stopped at the
same step at 1e-3 and ran through at 1e-4; without that file (no HSPICE compatibility mode) it ran
through at both, so the failure rests on the solver's path and not on the circuit.

## Fix

The temp and curve benches set reltol=1e-4 like the freq and edges benches, and their figures were
taken again at every corner.
