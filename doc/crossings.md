# Crossing runs

The corners of the specification put slow transistors with low supply and cold, and fast ones with
high supply and hot. The runs below pair them the other way, once, outside CI, as the specification's
check asks before the corners count as closed.

The figures on this page are of the first drawing of the core. The redrawn leaves and core, with
their local wiring, have not been run at the crossings; `make crossings` runs them.

`make crossings` draws the layout and runs, four at a time:

- the block benches (mirror, ramp, comparator, oneshot, phases) and the freq and edges benches with
  every leaf cell extracted, by `signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING`,
  which includes `signoff/gt_osc.toml`;
- the freq bench on the whole extracted core, by `signoff sim benches/crossings/core.toml freq
  --corner CROSSING`, which includes `signoff/gt_osc_core.toml`.

Both add the four corners of `benches/crossings/corners.toml`:

| crossing | transistors | supply | temperature | passives |
|---|---|---|---|---|
| fast_hot_low | ff | 1.62 V | 70 C | low |
| slow_cold_high | ss | 1.98 V | 0 C | high |
| slow_passives_low | ss | 1.62 V | 0 C | low |
| fast_passives_high | ff | 1.98 V | 70 C | high |

Every figure below is from one `make crossings` run on the drawn core, with the leaves and the core
extracted from the GDS that `layout/gt_osc.py` writes. The edges bench at slow_cold_high was run again
on its own after its runs were lengthened, as noted below.

## Whole oscillator

| crossing | netlist | f16 (kHz) | f160 (kHz) | ratio | idd16 (nA) | good periods | repeat (%) | gap (ns) | vc at the end of rst (mV) | extra charge (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | extracted leaves | 33.09 | 253.7 | 7.67 | 57.7 | 8 | 0.005 | 294 | -5.6 | 170 |
| fast_hot_low | extracted core | 31.00 | 237.6 | 7.66 | 59.0 | 8 | 0.028 | 376 | -10.9 | 181 |
| slow_cold_high | extracted leaves | 22.38 | 184.3 | 8.24 | 54.4 | 8 | 0.007 | 371 | -4.5 | 144 |
| slow_cold_high | extracted core | 21.22 | 174.6 | 8.23 | 55.7 | 8 | 0.008 | 469 | -8.5 | 155 |
| slow_passives_low | extracted leaves | 27.21 | 220.8 | 8.11 | 52.9 | 8 | 0.011 | 395 | 0.3 | 138 |
| slow_passives_low | extracted core | 25.70 | 207.4 | 8.07 | 54.1 | 8 | 0.032 | 503 | -0.5 | 149 |
| fast_passives_high | extracted leaves | 27.43 | 210.5 | 7.67 | 59.0 | 8 | 0.023 | 324 | -6.9 | 175 |
| fast_passives_high | extracted core | 25.81 | 198.5 | 7.69 | 60.5 | 8 | 0.008 | 406 | -13.3 | 188 |

Every row of the freq bench holds its limit at the four crossings, on the leaves and on the core.
f16 is lowest at slow_cold_high on the core, 21.2 kHz against the lower limit of 20 kHz. The charge
beyond the two mirror branches misses its stretch row everywhere, as at the corners.

| crossing | spurious edges, 48 and 160 nA | median period at 48 nA (us) | repeat at 160 nA after a supply ramp (%) |
|---|---|---|---|
| fast_hot_low | 0 | 11.45 | 0.010 |
| slow_cold_high | 0 | 16.30 | 0.007 |
| slow_passives_low | 0 | 13.45 | 0.008 |
| fast_passives_high | 0 | 13.82 | 0.020 |

In the `make crossings` run the edges bench at slow_cold_high found 15 whole periods after the ramp
where it counts 16, because the drawn blocks run slower than the schematic. The bench now runs 460 us
at 48 nA and 240 us at 160 nA, and its row above is from `signoff sim benches/crossings/crossings.toml
edges --corner slow_cold_high` on that bench. The other three crossings ran the shorter bench, which
held 16 periods there.

## Blocks, extracted

| block bench | crossing | figures |
|---|---|---|
| mirror | fast_hot_low | ichg/I 1.001, icmp/I 0.39 and 0.38, ios/I 0.43 and 0.39 at 16 and 160 nA, iin 676 mV above vss at 160 nA, gate node 1.73 and 2.27 pF |
| mirror | slow_cold_high | ichg/I 1.005, icmp/I 0.43 and 0.41, ios/I 0.45 and 0.41, iin 892 mV, gate node 1.84 and 2.48 pF |
| mirror | slow_passives_low | ichg/I 1.001, icmp/I 0.43 and 0.41, ios/I 0.45 and 0.41, iin 532 mV, gate node 1.84 and 2.47 pF |
| mirror | fast_passives_high | ichg/I 1.004, icmp/I 0.39 and 0.38, ios/I 0.43 and 0.39, iin 1036 mV, gate node 1.73 and 2.27 pF |
| ramp | fast_hot_low | R_on 3.34 kOhm, vc -5.6 mV at the end of a 90 ns reset at 160 nA, off leakage 1.35 pA |
| ramp | slow_cold_high | R_on 2.33 kOhm, vc -5.5 mV, leakage 0.004 pA |
| ramp | slow_passives_low | R_on 2.84 kOhm, vc -5.5 mV, leakage 0.004 pA |
| ramp | fast_passives_high | R_on 2.76 kOhm, vc -5.6 mV, leakage 1.35 pA |
| comparator | fast_hot_low | trip 443 and 572 mV at 16 and 160 nA (130 mV a decade), delay 17 and 24 ns, clear 4.2 ns |
| comparator | slow_cold_high | trip 543 and 651 mV (108 mV a decade), delay 12 and 26 ns, clear 3.1 ns |
| comparator | slow_passives_low | trip 549 and 659 mV (110 mV a decade), delay 249 and 59 ns, clear 6.0 ns |
| comparator | fast_passives_high | trip 435 and 564 mV (128 mV a decade), delay 4.5 and 5.1 ns, clear 2.5 ns |
| oneshot | fast_hot_low | t_os 1543, 577 and 199 ns at 16, 48 and 160 nA, timing node starting at -39, -35 and -17 mV |
| oneshot | slow_cold_high | t_os 1956, 710 and 239 ns, start at -51, -45 and -18 mV |
| oneshot | slow_passives_low | t_os 1960, 729 and 267 ns, start at -54, -50 and -28 mV |
| oneshot | fast_passives_high | t_os 1554, 583 and 203 ns, start at -37, -32 and -10 mV |
| phases | every crossing | gap 91.6 to 92.3 ns at a 90 ns rst pulse, a toggle on every edge with 60 ns and 1.5 us pulses, sharp and slow rst edges and a supply ramp |

The clear row (at most 10 ns) holds at every crossing, at 6.0 ns at worst. The comparator's delay at
16 nA reaches 249 ns at slow_passives_low, where the slow NMOS meets the lower supply, which is 1.1 %
of the period there. With the drawing, the one-shot's timing node starts each pulse 10 to 54 mV below
vss, pulled there through the gate of XEMPTY as empty falls (a scratch run of the oneshot block bench at tt, extracted), and t_os is about 1.7 times the
schematic's.
