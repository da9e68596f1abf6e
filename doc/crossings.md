# Crossing runs

The corners of the specification put slow transistors with low supply and cold, and fast ones with
high supply and hot. The runs below pair them the other way, once, outside CI, as the specification's
check asks before the corners count as closed. Every figure is from the schematic with estimated
wire loads.

`make crossings` runs the block benches (mirror, ramp, comparator, oneshot, phases) and the freq and
edges benches at the four crossings, with `signoff sim benches/crossings/crossings.toml BENCH
--corner CROSSING`. That configuration includes `signoff/gt_osc.toml` and adds four corners:

| crossing | transistors | supply | temperature | passives |
|---|---|---|---|---|
| fast_hot_low | ff | 1.62 V | 70 C | low |
| slow_cold_high | ss | 1.98 V | 0 C | high |
| slow_passives_low | ss | 1.62 V | 0 C | low |
| fast_passives_high | ff | 1.98 V | 70 C | high |

The figures below are from one `make crossings` run on the version with the rst comparator, the
one-shot that empties its ios and timing nodes together and the phases with the late slave write.

## Whole oscillator (freq and edges benches)

| crossing | f16 (kHz) | ratio | idd16 (nA) | good periods | repeat (%) | gap (ns) | vc at the end of rst (mV) | spurious edges |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 38.84 | 7.63 | 44.1 | 8 | 0.030 | 122 | -4.1 | 0 |
| slow_cold_high | 25.48 | 8.26 | 42.2 | 8 | 0.013 | 144 | -3.9 | 0, from the later run below |
| slow_passives_low | 31.33 | 8.21 | 41.5 | 8 | 0.023 | 159 | -0.9 | 0 |
| fast_passives_high | 31.74 | 7.64 | 44.6 | 8 | 0.027 | 124 | -4.4 | 0 |

Every figure of the freq bench holds its limit at the four crossings. The edges bench at
slow_cold_high stopped at 220.8 us with ngspice's "Timestep too small", so it gave no count of
spurious edges there. The edges bench now runs at reltol = 1e-4 and adds a 160 nA run from a second
supply ramp. At slow_cold_high it runs to the end and counts no spurious edge over 16 periods at 48 and
160 nA, with a median period of 14.33 us at 48 nA and a repeat of 0.005 % over the last 8 periods at
160 nA (`signoff sim benches/crossings/crossings.toml edges --corner slow_cold_high`, schematic). The
other crossings have not been run again with this bench.

## Blocks

| block bench | crossing | figures |
|---|---|---|
| mirror | fast_hot_low | ichg/I 1.001, icmp/I 0.41 and 0.40, ios/I 0.44 and 0.41 at 16 and 160 nA, iin 673 mV above vss at 160 nA, gate node 1.70 and 2.23 pF |
| mirror | slow_cold_high | ichg/I 1.005, icmp/I 0.44 and 0.43, ios/I 0.46 and 0.42, iin 890 mV, gate node 1.80 and 2.44 pF |
| mirror | slow_passives_low | ichg/I 1.001, icmp/I 0.44 and 0.43, ios/I 0.46 and 0.42, iin 530 mV, gate node 1.80 and 2.44 pF |
| mirror | fast_passives_high | ichg/I 1.004, icmp/I 0.41 and 0.40, ios/I 0.44 and 0.41, iin 1033 mV, gate node 1.70 and 2.24 pF |
| ramp | fast_hot_low | R_on 3.34 kOhm, vc -4.5 mV at the end of a 90 ns reset at 160 nA, off leakage 1.35 pA |
| ramp | slow_cold_high | R_on 2.33 kOhm, vc -4.5 mV, leakage 0.004 pA |
| ramp | slow_passives_low | R_on 2.84 kOhm, vc -4.6 mV, leakage 0.004 pA |
| ramp | fast_passives_high | R_on 2.76 kOhm, vc -4.6 mV, leakage 1.35 pA |
| comparator | fast_hot_low | trip 425 and 551 mV at 16 and 160 nA (127 mV a decade), delay 4.9 and 5.5 ns, clear 1.2 ns |
| comparator | slow_cold_high | trip 527 and 631 mV (104 mV a decade), delay 3.9 and 6.9 ns, clear 0.9 ns |
| comparator | slow_passives_low | trip 532 and 638 mV (105 mV a decade), delay 92 and 26 ns, clear 1.8 ns |
| comparator | fast_passives_high | trip 419 and 545 mV (126 mV a decade), delay 1.0 and 1.4 ns, clear 0.7 ns |
| oneshot | fast_hot_low | t_os 872, 329 and 113 ns at 16, 48 and 160 nA, timing node starting at -4, -1 and 7 mV, rst held while trip stays high |
| oneshot | slow_cold_high | t_os 1138, 414 and 138 ns, start at -4, -2 and 11 mV, rst held |
| oneshot | slow_passives_low | t_os 1150, 412 and 143 ns, start at -20, -4 and 9 mV, rst held |
| oneshot | fast_passives_high | t_os 881, 334 and 116 ns, start at -6, -3 and 7 mV, rst held |
| phases | every crossing | gap 91 to 92 ns at a 90 ns rst pulse, a toggle on every edge with 60 ns and 1.5 us pulses, sharp and slow rst edges and a supply ramp |

The comparator's delay from x at half the supply to trip is longest with slow transistors at 1.62 V,
where the sense PMOS starts to conduct only once x is well below half the supply. It scales with the
ramp's slope, so it moves the period in proportion and the ratio little.
