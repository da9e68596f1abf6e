# One-shot: series PMOS switch on ios

## What failed

With a pfet_01v8_hvt switch in series with ios, gated low during the pulse, the ios node sat near
1.0 V at 16 nA, tt, while the timing node was still below 0.5 V.

## Cause

At nanoamperes the hvt switch needs a source-gate voltage near its threshold, about 0.9 V at tt and
more at slow_cold. At 1.62 V the ios node would then rise above vdd - 0.25 V, and the mirror's output
device would leave saturation before the detector trips.

## Fix

The switch is an nfet_01v8 (XSWITCH) with its gate on rst. Its gate sits at vdd while the timing node
stays below 0.8 V, so the ios node follows the timing node within a few millivolts.
