# One-shot: pulse width at 16 nA below 1 us at fast_hot

## What failed

t_os at 16 nA is 1.01 us at tt and 1.46 us at slow_cold, but 0.59 us at fast_hot, below the 1 to 1.5 us
aimed for. At 160 nA it stays between 93 ns (fast_hot) and 179 ns (slow_cold), inside 80 to 200 ns.

## Cause

The pulse ends when the timing node reaches the detector's threshold, which falls from 0.53 V at tt to
0.47 V at fast_hot, while the MIM capacitor falls from 17.4 to 14.5 fF. The charge that ios shares into
the timing node when the switch closes, about 3 fC, is a larger part of the smaller total at fast_hot.
The comparator's trip follows the same NMOS threshold, so the share of the period moves less than t_os.

## Fix

None. A larger capacitor would lengthen t_os at fast_hot only by pushing slow_cold at 160 nA past
200 ns. The width at fast_hot is about 2.5% of its 16 nA period.
