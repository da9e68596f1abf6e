# One-shot block bench: slips in the new cases

Three slips turned up while the bench gained its rst-cleared pulse and its 48 nA run.

- The load charge was read over the whole pulse, 2.4 to 5.9 us, and came out at 0.16 fC. The charge
  that XRSTP and XCLKP put into the rst and clk loads returns to vss through XRSTN and XCLKN when they
  fall, so the meter reads it only at its peak. The bench now takes the meter's maximum after rst rises.
- The windows of the held-trip case scale with the current, but the 60 ns edges of the trip source do
  not. At 160 nA the hold window began before rst had risen and hold_ok read 0 with a working cell. The
  windows now start 100 ns later.
- Two minimum inverters from rst to the clearing device ended trip only 0.4 to 1.1 ns after rst rose,
  faster than the comparator does. A 100 kOhm and 20 fF RC between them brings it to 2.5 to 4.1 ns.
