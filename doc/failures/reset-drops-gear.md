# Reset pulse wandered at 160 nA after a supply ramp

## What failed

A long run of the whole oscillator, 1 ms at 16 nA and then 200 us at 160 nA from a fresh 100 us supply
ramp, gave clk high times of 114.7 to 138.1 ns at 160 nA that changed from period to period with no
trend. The periods after start-up spread by 0.67 % at tt, and its 16 nA part repeated to 0.012 %
(scratch deck at reltol 1e-4 with a 1 ns maximum step, not kept in the project, schematic, tt). The
freq bench, which starts its 160 nA run from initial conditions, repeats to 0.021 % there (freq bench,
tt, schematic).

## Cause

The deck set `option method=gear reltol=1e-4` in its control script and ran the 160 nA part after
`alterparam` and `reset`. ngspice's reset reloads the circuit and drops every option set by the
option command, so that part ran with the trapezoidal rule at reltol 1e-3.

Read edge by edge with the one-shot's and the comparator's inner nodes saved, the trapezoidal run
rang from one step to the next on the nodes that switch at the pulse start (ios, timing, idle, trip,
stack and hold swung by tens of millivolts every step). The ringing left the timing node anywhere
from -2 to 117 mV when XEMPTY let go, and the pulse followed it, from 138 ns at the lowest start to
114 ns at the highest. With the gear rule the timing node started at 16.5 mV on every pulse.

The same scratch runs at tt, each over the settled periods after start-up (schematic, not kept in
the project):

| run at 160 nA | maximum step | period spread | clk high time |
|---|---|---|---|
| trapezoidal, reltol 1e-3, after reset | 1 ns | 0.67 % | 114.7 to 138.1 ns |
| trapezoidal, reltol 1e-3, no earlier run | 1 ns | 0.64 % | 112.8 to 138.2 ns |
| trapezoidal, reltol 1e-3, no earlier run | 0.5 ns | 0.032 % | 133.4 to 134.4 ns |
| gear, reltol 1e-3, after reset | 1 ns | 0.031 % | 133.8 to 135.0 ns |
| gear, reltol 1e-4, after reset | 1 ns | 0.030 % | 133.2 to 134.4 ns |
| gear, reltol 1e-4, no earlier run | 0.5 ns | 0.0074 % | 133.8 to 134.4 ns |

At fast_hot the gear run at reltol 1e-4 after reset spread by 0.046 %, with clk high for 121.9 to
123.1 ns.

The rule and not the tolerance set the wander. The remaining spread with the gear rule is not a state
left over from the previous period either. In the gear run at a 1 ns step the timing ramp 60 ns into
each pulse repeated within 1 mV, and done fell through half the supply 129.0 ns after rst rose on every pulse. Only the end of
the regeneration through expired lands on the step grid, so the high time scatters by about one
maximum step.

## Fix

No cell changed. The edges bench sets its method and tolerance with `.option` in the netlist, where
reset keeps them, and now also runs 160 nA from a fresh 100 us supply ramp after its 48 nA run. Its
post prints ramp_repeat_pct, the repeat of the last 8 periods of that run, and counts spurious edges
over both runs. The start-up bench had the same slip in its 160 nA and late-current runs, and sets
its method in the netlist too. A deck that calls reset must set its options in the netlist and not
with the option command.

The edges bench now gives these figures (schematic):

| corner | spurious | ramp_repeat_pct |
|---|---|---|
| tt | 0 | 0.023 |
| slow_cold | 0 | 0.022 |
| fast_hot | 0 | 0.043 |
