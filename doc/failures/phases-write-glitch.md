# Phases: glitch on the low phase as rst rises

## What failed

With the follower master and AOI slave, the freq bench at fast_hot read good_periods 7 and gap_ns
0.79 at 16 nA. On some clk edges the phase that was low rose for 3.6 ns just after rst rose, so the
toggle looked as if it had fired twice.

## Cause

The slave's write began as soon as rst passed the threshold of XTAIL, about 0.5 V, while the hvt
pull-up of each NOR gate on rst still conducted until rst passed vdd less its threshold, about 1.1 V
at 1.98 V. The new slave state reached the low phase's NOR through that window. The block bench's rst,
from a kit inverter, rose slowly enough to hide it. The one-shot's rst rises in about 1 ns at
fast_hot.

## Fix

The write tail has a second device in series, XTAILLATE, driven by rst through two minimum
inverters, so the write starts only once rst has cut both NOR pull-ups and still ends at once when
rst falls. The freq bench then reads good_periods 8 and gap_ns 124 to 157 at every corner. The two
inverters cost about 12 fC a period at fast_hot (phases block bench, 31.8 to 44.3 fC of the block's own
charge).
