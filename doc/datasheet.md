# gt_osc datasheet

gt_osc is a current-tuned relaxation oscillator for always-on timers on SKY130. The chip sinks a
control current from iin, and the oscillator runs from 29 kHz at 16 nA to 232 kHz at 160 nA at the
typical corner. It draws 45.3 nA from vdd at 16 nA, of which 13 nA flows beyond the two copies of
the control current (freq bench at tt, extracted core). The comparator draws current only while the
ramp is at its trip point, and every other gate switches once or twice a period.

The core is drawn, and every figure on this page names its bench, run by `signoff sim CONFIG BENCH
--corner CORNER`, and its netlist. "Extracted" figures come from `signoff/gt_osc.toml` with each leaf
cell extracted from its GDS, and "extracted core" figures from `signoff/gt_osc_core.toml`, where the
whole core, wiring between the blocks included, is one extracted netlist. Schematic figures, with
the estimated wire loads of the schematics, are given in parentheses where they help to read the
drawing's effect. Figures from the frequency model say so.

## Block diagram

```
 iin (I, sunk by the chip)
  |
 [gt_mirror] --ichg = I ----------------------> vc --+--> [gt_ramp] 0.97 pF MIM, reset NMOS
  |   |                                              |          ^
  |   +--icmp = 0.43 I --> x --+                     |          | rst
  |                            v                     v          |
  |                      [gt_comparator] NMOS(vc) against icmp, regenerative pull-down on x, cleared by rst
  |                                                  | trip     |
  +--ios = 0.45 I ----------------------------> [gt_oneshot] t_os = Q / I --rst--+--> clk
                                                                                  |
                                                           [gt_phases] toggle, non-overlap --> phi1, phi2
```

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| control current into iin | 16 | 16 | 160 | nA |
| load on clk, phi1 and phi2 | | 20 | | fF |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | IP supply and ground |
| iin | input | control current, sunk by the chip |
| clk | output | one rising edge a period, high for the reset pulse, 1.30 to 1.66 us at 16 nA and 185 to 226 ns at 160 nA over the three corners (long runs of the extracted core) |
| phi1, phi2 | outputs | two phases at half the clk frequency. Both are low while clk is high, so the gap between them is the reset pulse |

## Characteristics

The corners are tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| figure | bench | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| frequency at 16 nA, extracted core | freq | 20 to 50 | 28.98 | 23.98 | 36.76 | kHz |
| frequency at 16 nA, extracted (schematic) | freq | 20 to 50 | 29.72 (30.67) | 24.52 (25.36) | 37.81 (38.96) | kHz |
| frequency at 160 nA, extracted core | freq | | 232.0 | 196.5 | 280.0 | kHz |
| f(160 nA) / f(16 nA), extracted core | freq | 7.0 to 10.0 | 8.01 | 8.19 | 7.62 | |
| f(160 nA) / f(16 nA), extracted (schematic) | freq | 7.0 to 10.0 | 8.01 (8.03) | 8.21 (8.24) | 7.62 (7.63) | |
| supply current at 16 nA, extracted core | freq | 100 at tt | 45.3 | | | nA |
| supply current at 16 nA, extracted (schematic) | freq | 100 at tt | 44.4 (42.5) | | | nA |
| period repeat over the last 8 periods, worse of 16 and 160 nA, extracted | freq | 0.1 | 0.027 | 0.016 | 0.030 | % |
| charge beyond the two mirror branches, over C times the swing, extracted core | freq | 50 (stretch) | 84 | 64 | 122 | % |
| charge beyond the two mirror branches, over C times the swing, extracted | freq | 50 (stretch) | 77 | 59 | 112 | % |
| smallest gap between phi1 and phi2 at half the supply, extracted | freq | 5 | 146 | 182 | 134 | ns |
| vc when rst falls at 160 nA, extracted | freq | | -4.0 | -0.3 | -5.7 | mV |
| spurious clk edges after a 100 us supply ramp at 48 and 160 nA, extracted | edges | 0 | 0 | 0 | 0 | |
| period repeat at 160 nA after a 100 us supply ramp, extracted | edges | 0.1 | 0.027 | 0.015 | 0.039 | % |
| trip falling after rst rises, extracted | comparator | 10 | 1.58 | 2.39 | 1.01 | ns |
| frequency change from 1.62 to 1.98 V at 27 C, extracted | supply | 3 | 0.49 | 0.50 | 0.42 | % |
| frequency drift from 0 to 70 C, extracted | temp | 30 | 14.2 | 13.7 | 14.7 | % |
| start-up after a 10 us supply ramp, worse of 16 and 160 nA, extracted | startup | 5 | 3.80 | 3.62 | 3.90 | periods |
| start after a 16 nA current arriving 30 us after the supply, extracted | startup | 5 | 3.09 | 2.98 | 3.16 | periods |
| restart from vc at vdd, trip high and rst low, extracted | recover | 5 | 0.93 | 0.94 | 0.89 | periods |
| period sigma over mean, 30 seeds at 16 nA, extracted | mismatch | 3 | 0.91 | | | % |

The supply current is bounded at tt only. Every figure above is from the redrawn leaves and core, run
one bench at one corner by `signoff sim`; the schematic figures in parentheses are from the runs made
before the drawing. The drawing lowers f16 by 3 % on the leaves and by 7 % on the core against the
schematic, and raises the supply current at 16 nA by 2 to 3 nA. The charge beyond the two mirror
branches misses its stretch limit at every corner. The charge bench, with each block on its own
supply, splits it at tt into 43 fC a period in the mirror's comparator and one-shot copies, 82 fC in
the comparator, 182 fC in the one-shot with the clk and rst loads and 95 fC in the phases with their
loads, 402 fC in all (extracted leaves).

## Frequency against control current

![frequency against control current](curve.png)

The points come from the curve bench at each corner and the dashed lines from the frequency model
with the parameters of the model bench at the same corner, both with the leaves extracted. Between
16 and 160 nA the model, drawn at the nominal current, stays within 0.9 % of the curve bench's points
at tt; the bench sink draws about 1 % more than its setting, and at the sink's own current the model
stays within 0.25 % of every point at every corner (curve and model benches, extracted leaves). The
frequency rises a little slower than the current, because the comparator's trip rises by 96 to
116 mV over the decade (model bench's trip deck).

## Waveforms

![waveforms at 16 and 160 nA](waveforms.png)

The waveforms are the last two periods of the freq bench at tt, extracted.

## Frequency model

`gtosc/model.py` gives the period as the ramp from the reset level to the comparator's static trip,
the comparator's delay and the reset pulse:

    T = C (Vtrip - Vrst) / (k_chg I - I_leak) + t_cmp + t_os,    f = 1 / T

C is every capacitance on vc (the MIM, XMN1's gate, the reset switch, the mirror's drain and the
wiring), averaged over the swing. Vrst = R_on k_chg I + V_inject, where V_inject is the step that
the switch leaves as rst falls. t_cmp = C V_od / (k_chg I - I_leak), the time the ramp takes to pass
the static trip by the overdrive V_od at which rst rises, and t_os = Q_os / (k_os I) + t_fixed. A
parameter that changes with the current is taken at 16 and 160 nA and interpolated along ln I.

Every parameter is also taken at the ends of the supply range (1.62 and 1.98 V) and of the
temperature range (0 and 70 C) that differ from the corner's own, with one of the two moved at a
time. Between these points a parameter is interpolated linearly, and its moves along the supply and
along the temperature add, so the model holds no term in their product. It refuses a supply or a
temperature outside its points. At tt and a fixed control current of 16.15 nA, the trip, which
falls by about 1.0 mV/K at 16 nA, gives 14.6 % of the 13.7 % drift from 0 to 70 C, and the other
parameters together take back 0.9 %. From 1.62 to 1.98 V at that current the switch's injection
alone would lower the frequency by 0.6 %, and the trip and the mirror ratio give back 0.3 and 0.1 %
(model, each parameter moved alone, with the model bench's parameters at tt). The bench sink's own
current rises by 0.6 % over the supply range, which makes up most of the model's 0.45 % shift at the
sink's setting.

The model bench (`python3 -m gtosc.modelbench`, bench model in `signoff/gt_osc.toml`) writes and
runs its own decks on the extracted leaves, at the corner that signoff sets and at each supply and
temperature point of that corner's process, in a folder of its own:

| deck | blocks | sets |
|---|---|---|
| mirror | gt_mirror on the bench sink | k_chg along vc, k_os, the control current of each run |
| trip | gt_comparator, icmp from gt_mirror, DC sweep of vc | Vtrip |
| timing | all five blocks, two ramps and three pulses at each current | Vrst, V_od, Q_os, t_fixed |
| capacitance | gt_ramp and gt_comparator on vc, AC from Vrst to Vtrip | C, I_leak, R_on |
| oscillator | gt_osc, on the freq bench's own deck, at the corner only | f16_tran_khz, f160_tran_khz |

It writes the parameters to `model_parameters.txt` in its run folder, a block for each point with
the corner's first, reads them back and prints the model's frequency at the control current that the
whole oscillator drew at the corner, beside the transistors'.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model against transistors at 16 nA (%) | 3 | 0.12 | 0.14 | 0.17 |
| model against transistors at 160 nA (%) | 3 | 0.24 | 0.13 | 0.28 |
| C, 16 nA (fF) | | 1053 | 1176 | 938 |
| Vtrip at 16 and 160 nA (mV) | | 449, 551 | 497, 593 | 383, 498 |
| V_od at 16 and 160 nA (mV) | | 44.1, 57.6 | 41.6, 53.4 | 47.8, 62.5 |
| Q_os (fC) and t_fixed (ns) | | 7.38, 30.8 | 8.02, 51.2 | 6.30, 32.9 |

The figures are from the model bench at each corner with the leaves extracted. The comparator's
delay is 7 to 11 % of the period at 16 nA, because the ramp must pass the static trip by 42 to 48 mV
before x falls, so the model keeps it as its own term.

### Supply and temperature

![frequency at 16 nA against temperature and supply](range.png)

The model bench also prints the model's frequency at 16 nA from the bench sink at the points of the
supply bench (1.62, 1.80 and 1.98 V at 27 C) and of the temp bench (0, 27 and 70 C at the corner's
supply). The transistor figures in parentheses come from those two benches at the same corner.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| frequency change from 1.62 to 1.98 V at 27 C, model (supply bench) (%) | 0.45 (0.49) | 0.42 (0.50) | 0.34 (0.42) |
| frequency drift from 0 to 70 C, model (temp bench) (%) | 14.32 (14.22) | 13.69 (13.66) | 14.80 (14.74) |
| largest difference from the transistors over the six points (%) | 0.15 | 0.28 | 0.22 |

The figures are from `signoff sim` runs of the model, supply and temp benches at each corner, with the
leaves extracted. At slow_cold and fast_hot, the points at 27 C and 1.80 V move both the supply and
the temperature away from the corner, and these give the largest differences, because the model
holds no term in their product. The model's supply change is a difference of a few tenths of a
percent between points that each carry a model error of about 0.2 %, so it is no closer than that.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter
is an estimate from .noise, made by `gtosc/jitter.py` within the model bench at each corner. It biases
the mirror and the comparator at their operating points at 16 nA, integrates the .noise spectra of
the charging copy over one ramp, the comparator copy and the comparator's input at the trip over the
comparator's bandwidth, the one-shot copy over the pulse, and adds the reset's kT/C on vc. The control
current comes from an ideal source in these decks, so the chip's own current noise is not included,
and the reset switch's leakage noise during the ramp is not counted.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| period jitter, rms over the period, estimate (%) | 0.1, stretch | 0.058 | 0.050 | 0.073 |
| charging copy over the ramp (%) | | 0.044 | 0.039 | 0.051 |
| comparator at the trip (%) | | 0.031 | 0.025 | 0.042 |
| one-shot copy over the pulse (%) | | 0.010 | 0.008 | 0.012 |
| comparator copy (%) | | 0.016 | 0.013 | 0.023 |
| reset kT/C (%) | | 0.012 | 0.010 | 0.016 |

The figures are from the model bench at each corner, with the leaves extracted. Every integral runs from 1 Hz to 100 MHz, and the
comparator's bandwidth is taken as 1 / (2 t_cmp,static), where t_cmp,static is the time the ramp takes
from the DC trip to the trip in the oscillator.

## Start-up and mode changes

At power-up the mirror's gate node rises with vdd and only the control current pulls it down, so the
first good period begins 3.6 to 3.9 periods after the supply ramp at the worse of 16 and 160 nA
(startup bench, extracted). When the control current arrives after the supply, the oscillator starts
3.0 to 3.2 periods later. The one-shot answers trip's level and the reset clears the comparator, so a
start with the ramp above the trip restarts within one period (recover bench, extracted). After a
step of the control current from 16 to 160 nA the frequency settles within 2.7 to 4.4 periods, and
within 1.7 to 2.1 periods after the step back (step bench, schematic; the step bench has not been run
on the drawing).

## Long runs

A scratch deck ran the whole extracted core from a 100 us supply ramp for 1.6 ms at 16 nA and for
0.5 ms at 160 nA at each corner, with the freq bench's loads and step limits, and every clk, rst, phi1
and phi2 edge after the ramp was read:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| periods read at 16 nA, and at 160 nA | 43, 92 | 35, 78 | 55, 112 |
| spread of the settled periods at 16 nA (%) | 0.019 | 0.010 | 0.031 |
| spread of the settled periods at 160 nA (%) | 0.036 | 0.023 | 0.050 |
| clk high at 16 nA (ns) | 1511 to 1517 | 1653 to 1657 | 1302 to 1309 |
| clk high at 160 nA (ns) | 204 to 205 | 225 to 226 | 185 to 186 |

Every clk rise had its own rst pulse, no period was shorter than half the median, the phases rose in
strict turn, and both phases were never above half the supply together. The settled periods are those
after the first three that follow the ramp. These runs are not part of CI.

## Layout

![drawn core](layout.png)

The core measures 101.4 um by 27.9 um, 2828 um2 (`gt_osc.area_um2`, LVS check of
`signoff/gt_osc_core.toml`), against a budget of 6400 um2. The logic leaves stand in one row on shared
rails: the comparator with its input device between dummies at the left, the reset switch, the
one-shot with its 60 um delay resistor folded in eleven segments beside its row and outside the well,
and the phases. Each leaf puts its P and N devices on either side of a channel of met1 tracks, shares
diffusion along series stacks and joins a column's nodes with li1, so only its ports rise to met2.
Five met3 lines over the row join the leaves (rst, trip, vc, x and ios). The mirror lies on top: its
input and charging devices in the common-centroid order A B B A between dummies, each unit a 12/12 um
device and its 12/1.5 um cascode on one strip, with the comparator copy at the left end, over the
comparator, and the one-shot copy at the right. The MIM (40 by 12 um, top plate on vc through met4
strips, bottom plate on vss in met3) lies over the mirror's matched units, which carry only iin, ain,
achg, vdd and ichg, the node that is vc itself; no logic stands under it. The ports are labelled in
the top cell: iin, clk, phi1 and phi2 on met2, vdd and vss on met1. vss taps the substrate as one net,
and every n-well is tied to vdd. The plot is drawn from the GDS by
`python3 layout/plot.py build/gds/gt_osc.gds doc/layout.png`.

## Integration

The chip's current sink on iin must stay saturated with iin 0.53 V above vss at 160 nA, the lowest
level over the four crossings, at slow_passives_low (mirror block bench, the first drawing extracted;
the redraw kept the mirror's devices and changed only its wiring, which sets no DC level). Each of clk, phi1 and phi2 is
specified with 20 fF. The substrate under the core is tapped to vss inside it, so the core's vss must
be the chip's substrate ground.

## Not yet characterised

The model holds no term in the product of the supply and temperature moves, and it has not been
compared with the transistors at any process between the corners. The step and curve benches
have not been run on the extracted core, and the step bench not on the extracted leaves. The
redrawn leaves and core have not been run at the four crossings of the corners, whose runs in
`doc/crossings.md` are of the first drawing. These stand
in `signoff/pending` or are stated here.
