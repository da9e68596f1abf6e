# Mirror bench: gate capacitance read with the bench sink and above the cascode poles

## What failed

A first AC run of the mirror bench read the gate node (iin) at 2.50 pF at 160 nA, slow_cold, on the
limit of 2.5 pF, while a reading at 10 MHz gave 2.09 pF at the same point. Neither figure was the
mirror's own capacitance.

## Cause

The probe current split between the mirror and the bench sink, whose 40 um wide output drain adds about
60 fF to the node. That share belongs to the bench and not to the IP. Im(Y)/omega is flat from DC to
past the node's pole (about 190 kHz at 160 nA, slow_cold), but it falls a decade above the pole, once
the cascode nodes of the mirror stop following the gate, and drops toward the bare gate capacitance.
A reading there understates the capacitance that sets the node's settling.

## Fix

The bench subtracts the probe current that enters the sink through its meter and reads Im(Y)/omega at
10 kHz, below the cascode poles at both currents. The mirror's own gate node then reads 2.44 pF at
160 nA, slow_cold (mirror bench, schematic).
