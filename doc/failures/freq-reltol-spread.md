# Period spread from the simulator's tolerance

## What failed

With the comparator cleared by rst and the one-shot's timing node emptied at each pulse, the freq
bench at tt still read repeat16_pct = 0.089 % at 16 nA, close to the 0.1 % of the repeat row, and the
phases toggled wrongly on some edges (good_periods 7 at tt and 6 at fast_hot).

## Cause

A scratch copy of the freq bench at tt (16 nA, 540 us, schematic) was run three ways and read edge by
edge:

| run | period spread, last 12 | vc at the end of rst | toggles |
|---|---|---|---|
| reltol 1e-3, step at most 2 ns | 29 ns (0.09 %) | -4.06 to -4.76 mV | some missed |
| reltol 1e-4, step at most 2 ns | 4.4 ns (0.013 %) | -4.61 to -4.64 mV | every edge |
| reltol 1e-3, step at most 0.5 ns | 4.4 ns (0.014 %) | -4.67 mV | every edge |

The reset width, the trip level and the delay from trip to rst repeated within 2 ns and 0.1 mV in
every run. Only the level that the reset left on vc scattered, by about reltol times the swing, and
that alone moves the 16 nA period by 0.09 %. The missed toggles moved with the time step too, which
marks a race, and the race was in the phases (see the note on the phases' write glitch).

## Fix

The freq bench runs at reltol = 1e-4, which took no longer in this circuit (102 s against 106 s).
The phases were mended in the circuit. The edges bench, which checks every edge after a supply ramp,
runs at reltol = 1e-4 as well, set in its netlist because its second run follows a reset (see the
note on reset dropping the gear rule).
