# Crossing runs

The corners of the specification put slow transistors with low supply and cold, and fast ones with
high supply and hot. The runs below pair them the other way, once, outside CI, as the specification's
check asks before the corners count as closed. Every figure is from the schematic with estimated
wire loads.

The supply crossings were run with `signoff sim signoff/gt_osc.toml BENCH --corner CORNER --at vdd=V`.
The passive crossings need corners that the locked limits do not hold, so they were run from an
uncommitted copy of `signoff/gt_osc.toml` with two extra corners: ss, 1.62 V, 0 C with resistors and
capacitors low, and ff, 1.98 V, 70 C with resistors and capacitors high.

## Whole oscillator (freq bench)

| crossing | f16 (kHz) | ratio | idd16 (nA) | good periods | gap (ns) | vc at the end of rst (mV) |
|---|---|---|---|---|---|---|
| ff, 70 C, 1.62 V | 38.37 | 7.58 | 45.1 | 8 | 174 | -3.5 |
| ss, 0 C, 1.98 V | 25.40 | 8.22 | 42.9 | 8 | 156 | -3.7 |
| ss, 1.62 V, 0 C, passives low | 30.97 | 8.19 | 42.3 | 8 | 204 | -2.0 |
| ff, 1.98 V, 70 C, passives high | 31.57 | 7.59 | 45.6 | 8 | 173 | -3.9 |

Every binding figure of the freq bench holds at the four crossings. The reset leaves vc within 4 mV of
ground at ff, 70 C, 1.62 V, where the switch's R_on is highest.

## Blocks

| block bench | crossing | figures |
|---|---|---|
| oneshot | ff, 70 C, 1.62 V | t_os 688 ns at 16 nA and 93 ns at 160 nA, rst held while trip stays high |
| oneshot | ss, 0 C, 1.98 V | t_os 1328 ns at 16 nA and 161 ns at 160 nA, rst held while trip stays high |
| phases | ff, 70 C, 1.62 V | gap 91 ns at a 90 ns rst pulse, toggles on every edge |
| phases | ss, 0 C, 1.98 V | gap 91 ns at a 90 ns rst pulse, toggles on every edge |
| comparator | ff, 70 C, 1.62 V | trip 425 and 550 mV at 16 and 160 nA, delay 3.0 and 8.4 ns |
| comparator | ss, 0 C, 1.98 V | trip 526 and 631 mV at 16 and 160 nA, delay 2.6 and 8.7 ns |

The mirror and the ramp have no bench of their own, and the freq runs above cover them. The block
benches were not run at the passive crossings.
