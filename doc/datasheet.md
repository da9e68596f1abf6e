# gt_osc datasheet

gt_osc is a current-tuned relaxation oscillator for always-on timers on SKY130. The chip sinks a
control current from iin, and the oscillator runs from 30 kHz at 16 nA to 240 kHz at 160 nA at the
typical corner. It draws 41.9 nA from vdd at 16 nA, of which 9.9 nA flows beyond the two copies of
the control current (freq bench at tt, schematic). The comparator draws current only while the ramp
is at its trip point, and every other gate switches once or twice a period.

Every figure on this page comes from the schematic with estimated wire loads, simulated by
`signoff sim signoff/gt_osc.toml BENCH --corner CORNER`, and the bench of each figure is named. No
figure is from an extracted layout yet, and none is from the frequency model, which is not built yet.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| control current into iin | 16 | 16 | 160 | nA |
| load on clk, phi1 and phi2 | | 20 | | fF |

The chip's sink on iin must stay saturated with iin at 0.5 V above vss. The mirror's input sits
0.53 V above vss at 160 nA at slow_cold (mirror block bench, schematic).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | IP supply and ground |
| iin | input | control current, sunk by the chip |
| clk | output | one rising edge a period, high for the reset pulse, 0.87 to 1.15 us at 16 nA and 113 to 143 ns at 160 nA over the corners and crossings (oneshot block bench, schematic) |
| phi1, phi2 | outputs | two phases at half the clk frequency. Both are low while clk is high, so the gap between them is the reset pulse |

## Characteristics

The corners are tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| figure | bench | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| frequency at 16 nA | freq | 20 to 50 | 30.65 | 25.34 | 38.94 | kHz |
| frequency at 160 nA | freq | | 246.1 | 208.9 | 297.1 | kHz |
| f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 8.03 | 8.24 | 7.63 | |
| supply current at 16 nA | freq | 100 at tt | 41.9 | | | nA |
| period repeat over the last 8 periods, worse of 16 and 160 nA | freq | 0.1 | 0.016 | 0.020 | 0.032 | % |
| charge beyond the two mirror branches, over C times the swing | freq | 50 (stretch) | 61 | 47 | 89 | % |
| smallest gap between phi1 and phi2 at half the supply | freq | 5 | 136 | 157 | 124 | ns |
| vc when rst falls at 160 nA | freq | | -4.2 | -1.1 | -5.7 | mV |
| spurious clk edges after a 100 us supply ramp at 48 nA | edges | 0 | 0 | 0 | 0 | |
| trip falling after rst rises | comparator | 10 | 1.15 | 1.76 | 0.74 | ns |
| frequency change from 1.62 to 1.98 V at 27 C | supply | 3 | 0.50 | 0.54 | 0.48 | % |
| frequency drift from 0 to 70 C | temp | 30 | 15.2 | 14.8 | 15.4 | % |
| start-up after a 10 us supply ramp, worse of 16 and 160 nA | startup | 5 | 3.93 | 3.75 | 4.02 | periods |
| start after a 16 nA current arriving 30 us after the supply | startup | 5 | 3.19 | 3.03 | 3.28 | periods |
| restart from vc at vdd, trip high and rst low | recover | 5 | 0.93 | 0.94 | 0.90 | periods |
| period sigma over mean, 30 seeds at 16 nA | mismatch | 3 | 1.06 | | | % |

Each figure is from `signoff run signoff/gt_osc.toml`, except f160 and vc when rst falls, which are
from `signoff sim` of the freq bench at each corner. The supply current is bounded at tt only. The
supply current at fast_hot is higher because the gates switch faster and harder at 1.98 V. The charge
beyond the two mirror branches misses its stretch limit at tt and fast_hot. The charge bench, with
each block on its own supply, splits it at tt into 41 fC a period in the mirror's comparator and
one-shot copies, 61 fC in the comparator, 124 fC in the one-shot with the clk load and about 61 fC in
the phases with their loads.

## Frequency against control current

![frequency against control current](curve.png)

The curve comes from the curve bench at each corner. The frequency rises a little slower than the
current, because the comparator's trip rises by 103 to 127 mV over the decade (comparator block bench).

## Waveforms

![waveforms at 16 and 160 nA](waveforms.png)

The waveforms are the last two periods of the freq bench at tt.

## Start-up and mode changes

At power-up the mirror's gate node rises with vdd and only the control current pulls it down, so the
first good period begins 3.7 to 4.0 periods after the supply ramp at the worse of 16 and 160 nA
(startup bench, schematic). When
the control current arrives after the supply, the oscillator starts 3.0 to 3.3 periods later. The
one-shot answers trip's level and the reset clears the comparator, so a start with the ramp above
the trip restarts within one period (recover bench). After a step of the control current from 16 to
160 nA the frequency settles within 2.7 to 4.4 periods, and within 1.7 to 2.1 periods after the step
back (step bench, schematic).

## Not yet characterised

The layout, the extracted figures, the frequency model with its agreement to the transistors, and
the jitter estimate are not built yet. They stand in `signoff/pending`.
