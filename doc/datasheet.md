# gt_osc datasheet

gt_osc is a current-tuned relaxation oscillator for always-on timers on SKY130. The chip sinks a
control current from iin, and the oscillator runs from 30 kHz at 16 nA to 240 kHz at 160 nA at the
typical corner. Its own supply current beyond the two copies of the control
current is a few nanoamps, because the comparator draws current only while the ramp is at its trip
point and every other gate switches once or twice a period.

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
0.53 V above vss at 160 nA at slow_cold, in a scratch run of the mirror alone on the schematic that
is not kept in the project.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | IP supply and ground |
| iin | input | control current, sunk by the chip |
| clk | output | one rising edge a period, high for the reset pulse, 0.59 to 1.33 us at 16 nA and 93 to 179 ns at 160 nA over the corners and supply crossings (oneshot block bench, schematic) |
| phi1, phi2 | outputs | two phases at half the clk frequency. Both are low while clk is high, so the gap between them is the reset pulse |

## Characteristics

The corners are tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| figure | bench | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| frequency at 16 nA | freq | 20 to 50 | 30.42 | 25.09 | 38.65 | kHz |
| frequency at 160 nA | freq | | 242.5 | 206.5 | 292.4 | kHz |
| f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 7.97 | 8.23 | 7.56 | |
| supply current at 16 nA | freq | 100 at tt | 43.5 | 40.5 | 48.4 | nA |
| charge beyond the two mirror branches, over C times the swing | freq | 50 (stretch) | 72 | 54 | 104 | % |
| smallest gap between phi1 and phi2 at half the supply | freq | 5 | 194 | 202 | 181 | ns |
| vc when rst falls at 160 nA | freq | | -3.6 | -1.7 | -4.9 | mV |
| frequency change from 1.62 to 1.98 V at 27 C | supply | 3 | 0.52 | 1.07 | 0.56 | % |
| frequency drift from 0 to 70 C | temp | 30 | 14.6 | 14.9 | 15.3 | % |
| start-up after a 10 us supply ramp, worse of 16 and 160 nA | startup | 5 | 3.88 | 3.67 | 4.01 | periods |
| start after a 16 nA current arriving 30 us after the supply | startup | 5 | 3.17 | 3.04 | 3.22 | periods |
| restart from vc at vdd, trip high and rst low | recover | 5 | 0.00 | 0.00 | 0.94 | periods |
| settling after a step from 16 to 160 nA and back | step | | 3.20 | 2.69 | 4.38 | periods |
| period sigma over mean, 30 seeds at 16 nA | mismatch | 3 | 1.05 | | | % |

The supply current at fast_hot is above the tt figure because the comparator and the one-shot switch
faster and harder at 1.98 V. The charge beyond the two mirror branches misses its stretch limit. About
60 fC a period goes into the comparator, 140 fC into the one-shot, 100 fC into the phases and their
loads, and 65 fC into the mirror's comparator and one-shot copies (a scratch copy of the freq bench at
tt with each block on its own supply, schematic, not kept in the project).

## Frequency against control current

![frequency against control current](curve.png)

The curve comes from the curve bench at each corner. The frequency rises a little slower than the
current, because the comparator's trip rises by 103 to 127 mV over the decade (comparator block bench).

## Waveforms

![waveforms at 16 and 160 nA](waveforms.png)

The waveforms are the last two periods of the freq bench at tt.

## Start-up and mode changes

At power-up the mirror's gate node rises with vdd and only the control current pulls it down, so the
first good period begins 3.1 to 3.3 periods after the supply ramp at 16 nA and 3.7 to 4.0 at 160 nA
(startup bench, schematic). When
the control current arrives after the supply, the oscillator starts 3.0 to 3.2 periods later. The
one-shot answers trip's level, so a start with the ramp above the trip restarts at once. After a step
of the control current from 16 to 160 nA the frequency settles within 2.7 to 4.4 periods, and
within 1.9 to 2.3 periods after the step back.

## Not yet characterised

The layout, the extracted figures, the frequency model with its agreement to the transistors, and
the jitter estimate are not built yet. They stand in `signoff/pending`.
