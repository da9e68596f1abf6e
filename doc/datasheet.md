# gt_osc datasheet

gt_osc is a current-tuned relaxation oscillator for always-on timers on SKY130. The chip sinks a
control current from iin, and the oscillator runs from 31.4 kHz at 16 nA to 251 kHz at 160 nA at the
typical corner and the reset trim code 32. A 6-bit trim of the timing capacitor brings it to within
half a step, 1.13 to 1.73 % of f, of 32.768 kHz at 16 nA at every corner. It draws 46.3 nA from vdd
at 16 nA (freq bench at tt, extracted core). The comparator draws current only while the ramp is at
its trip point, and every other gate switches once or twice a period.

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
 [gt_mirror] --ichg = I ----------------------> vc --+--> [gt_ramp] 0.41 pF MIM, reset NMOS
  |   |                                              +--> [gt_trim] 63 MIM units of 13 fF <-- trim_in0..5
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
| trim_in0 .. trim_in5 | inputs | trim code, trim_in5 the most significant, logic levels on vdd, high adds C. Static in this release: a code changed while the oscillator runs is not applied at a safe instant |

## Characteristics

The corners are tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| figure | bench | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| frequency at 16 nA, code 32, extracted core | freq | 20 to 50 | 31.38 | 25.48 | 40.45 | kHz |
| frequency at 16 nA, code 32, extracted | freq | 20 to 50 | 32.26 | 26.10 | 41.71 | kHz |
| frequency at 160 nA, code 32, extracted core | freq | | 251.1 | 208.6 | 308.0 | kHz |
| f(160 nA) / f(16 nA), extracted core | freq | 7.0 to 10.0 | 8.00 | 8.19 | 7.61 | |
| f(160 nA) / f(16 nA), extracted | freq | 7.0 to 10.0 | 8.01 | 8.20 | 7.62 | |
| supply current at 16 nA, extracted core | freq | 100 at tt | 46.3 | | | nA |
| supply current at 16 nA, extracted | freq | 100 at tt | 45.3 | | | nA |
| period repeat over the last 8 periods, worse of 16 and 160 nA, extracted | freq | 0.1 | 0.010 | 0.015 | 0.044 | % |
| charge beyond the two mirror branches, over C times the swing, extracted core | freq | 50 (stretch) | 91 | 68 | 134 | % |
| charge beyond the two mirror branches, over C times the swing, extracted | freq | 50 (stretch) | 83 | 62 | 123 | % |
| smallest gap between phi1 and phi2 at half the supply, extracted | freq | 5 | 147 | 182 | 133 | ns |
| vc when rst falls at 160 nA, extracted | freq | | -4.4 | -0.3 | -6.7 | mV |
| spurious clk edges after a 100 us supply ramp at 48 and 160 nA, extracted | edges | 0 | 0 | 0 | 0 | |
| period repeat at 160 nA after a 100 us supply ramp, extracted | edges | 0.1 | 0.013 | 0.019 | 0.042 | % |
| trip falling after rst rises, extracted | comparator | 10 | 1.55 | 2.39 | 1.01 | ns |
| frequency change from 1.62 to 1.98 V at 27 C, extracted | supply | 3 | 0.44 | 0.46 | 0.38 | % |
| frequency drift from 0 to 70 C, extracted | temp | 30 | 14.0 | 13.5 | 14.4 | % |
| start-up after a 10 us supply ramp, worse of 16 and 160 nA, extracted | startup | 5 | 4.03 | 3.79 | 4.19 | periods |
| start after a 16 nA current arriving 30 us after the supply, extracted | startup | 5 | 3.27 | 3.11 | 3.38 | periods |
| restart from vc at vdd, trip high and rst low, extracted | recover | 5 | 0.90 | 0.93 | 0.84 | periods |
| period sigma over mean, 30 seeds at 16 nA, extracted | mismatch | 3 | 0.95 | | | % |

The supply current is bounded at tt only. Every figure above is from the drawing with the trim bank at
code 32, run one bench at one corner by `signoff sim`. The charge beyond the two mirror branches
misses its stretch limit at every corner; at code 32 C on vc is about 0.96 pF at tt against 1.05 pF
in the release before the trim, so the same charge is a larger share of C times the swing.

## Trim

The trim sets C on vc. gt_trim holds 63 MIM unit squares of 2.4 um (13.0 fF at nominal) in a ring of
dummies, each with its top plate on vc. Bits 2 to 5 are groups of four units on one bottom plate and
one NMOS switch to vss, bit 1 a pair and bit 0 a single unit, and the switch's gate is the code bit, so
a high bit grounds its plates. A unit that is off floats on its plate and still loads vc through the
plate's own parasitic, about 1.9 fF a unit, which every group of four carries alike. The code is 0 to
63, trim_in5 the most significant, and 32 is the register's reset code.

    T(code) = C(code) (Vtrip - Vrst + V_od(code)) / (k_chg I - I_leak) + t_os
    C(code) = C(32) + (code - 32) C_unit

| figure | bench | limit | tt | slow_cold | fast_hot | unit |
|---|---|---|---|---|---|---|
| C on vc at codes 0, 32 and 63, 16 nA, extracted | model | | 569, 962, 1339 | 623, 1099, 1556 | 518, 839, 1147 | fF |
| C_unit, the mean step of C, extracted | model | | 12.24 | 14.81 | 9.99 | fF |
| frequency at codes 0 and 63, 16 nA, extracted | trim | | 51.7, 23.8 | 43.9, 18.8 | 63.4, 31.5 | kHz |
| best code for 32.768 kHz, extracted | trim | | 31 | 16 | 58 | |
| its error from 32.768 kHz at the bench sink's current, extracted | trim | 0.5 | 0.50 | 0.32 | 0.14 | % |
| step of f at that code, extracted | trim | | 1.13 | 1.73 | 0.76 | % |
| codes to spare at the nearer end, extracted | trim | 2 | 31 | 16 | 5 | |
| best code for 32.768 kHz, extracted core | trim | | 28 | 14 | 55 | |
| its error from 32.768 kHz at the bench sink's current, extracted core | trim | 0.5 | 0.12 | 0.10 | 0.08 | % |
| step of f at that code, extracted core | trim | | 1.14 | 1.64 | 0.86 | % |
| codes to spare at the nearer end, extracted core | trim | 2 | 28 | 14 | 8 | |
| steps of C between neighbouring codes, 30 seeds, extracted | trimdnl | 0.5 to 1.5 | 0.86 to 1.11 | | | C_unit |

The trim bench (`python3 -m gtosc.trim`) runs the whole oscillator at 16 nA from the bench sink at
codes 63 and 0, then at the code where the straight line of period against code meets 32.768 kHz and
at its neighbour across the target, and so on until two neighbouring codes bracket the target; it takes
the closer of the two. It needs four runs at each corner. The untrimmed spread at code 32 is the freq
bench's: 25.48 to 40.45 kHz on the extracted core. The trimdnl bench reads C on vc at every code by an
AC run at 10 kHz, with the rest of vc (the ramp, the comparator and the charging copy) in place, one
run a mismatch seed; the kit gives a 2.4 um unit a sigma of 0.18 %, so the steps are set by the plates'
parasitics rather than by matching.

The bank is sized for fast_hot, where the trip swing is lowest and a unit square gives only 0.82 of its
nominal capacitance (the kit's MIM width offset moves with the cap corner), so fast_hot needs most of
the codes above 32 while slow_cold uses the codes near 15. At slow_cold a step is 1.6 to 1.7 % of f,
so a part there is trimmed to within 0.85 % in the worst case. The trim rows are met at the three
corners because of where each corner's target falls between two codes at the bench sink's current,
about 1 % above 16 nA. At 16 nA the tt and slow_cold corners miss 0.5 % on the extracted core. With
the leaves extracted the tt corner lands at 0.498 %.

trim_in is static in this release. A code changed while the oscillator runs is applied at once, and a
plate released with charge on its units returns that charge over many periods; the register of the
next release applies each code at clk's falling edge, after vc has been held at vss for the whole reset.

![frequency against trim code](trim.png)

The lines are the frequency model at each corner with the model bench's parameters and the points the
trim bench's transistor runs, both with the leaves extracted (`make plots`). `make trimsweep` runs all
64 codes at tt on the extracted core and writes `doc/trimsweep.md`.

## Frequency against control current

![frequency against control current](curve.png)

The points come from the curve bench at each corner and the dashed lines from the frequency model
with the parameters of the model bench at the same corner, both with the leaves extracted, at code 32.
Between 16 and 160 nA the model, drawn at the nominal current, stays within 0.9 % of the curve bench's
points at every corner; the bench sink draws about 1 % more than its setting, and with the sink's
measured share at 16 nA applied to every setting the model stays within 0.6 % of every point (curve
and model benches, extracted leaves). The
frequency rises a little slower than the current, because the comparator's trip rises by 96 to
116 mV over the decade (model bench's trip deck).

## Waveforms

![waveforms at 16 and 160 nA](waveforms.png)

The waveforms are the last two periods of the freq bench at tt, extracted.

## Frequency model

`gtosc/model.py` gives the period as the ramp from the reset level to the comparator's static trip,
the comparator's delay and the reset pulse:

    T = C (Vtrip - Vrst) / (k_chg I - I_leak) + t_cmp + t_os,    f = 1 / T

C is every capacitance on vc (the MIM, the trim bank at the code, XMN1's gate, the reset switch, the
mirror's drain and the wiring), averaged over the swing, and C(code) = C(32) + (code - 32) C_unit. Vrst = R_on k_chg I + V_inject, where V_inject is the step that
the switch leaves as rst falls. t_cmp = C V_od / (k_chg I - I_leak), the time the ramp takes to pass
the static trip by the overdrive V_od at which rst rises, and t_os = Q_os / (k_os I) + t_fixed. V_od
is taken at code 32 and scaled along the code towards its ratio at codes 0 and 63, because a steeper
ramp passes further beyond the trip within the comparator's own delay. A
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
| timing | all six blocks at code 32, two ramps and three pulses at each current | Vrst, V_od, Q_os, t_fixed |
| capacitance | gt_ramp, gt_trim and gt_comparator on vc, AC at 10 kHz from Vrst to Vtrip, at code 32 and at codes 0 and 63 at 16 nA | C, C_unit, I_leak, R_on |
| slopes | gt_comparator and gt_oneshot with vc driven by ideal ramps of the slopes of codes 0, 32 and 63 at 16 nA | the ratios of V_od at codes 0 and 63 to code 32's |
| oscillator | gt_osc, on the freq bench's own deck, at the corner only | f16_tran_khz, f160_tran_khz |
| codes 0 and 63 | gt_osc at 16 nA on the trim bench's deck, at the corner only | f16_code0_tran_khz, f16_code63_tran_khz |

It writes the parameters to `model_parameters.txt` in its run folder, a block for each point with
the corner's first, reads them back and prints the model's frequency at the control current that the
whole oscillator drew at the corner, beside the transistors'.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model against transistors at 16 nA, code 32 (%) | 3 | 0.17 | 0.17 | 0.24 |
| model against transistors at 160 nA, code 32 (%) | 3 | 0.21 | 0.11 | 0.24 |
| model against transistors at codes 0 and 63, 16 nA, worse (%) | 3 | 0.59 | 0.12 | 1.21 |
| C, 16 nA, code 32 (fF) | | 962 | 1099 | 839 |
| Vtrip at 16 and 160 nA (mV) | | 449, 551 | 497, 593 | 383, 498 |
| V_od at 16 and 160 nA, code 32 (mV) | | 46.1, 60.3 | 43.0, 55.2 | 50.6, 66.1 |
| V_od at codes 0 and 63 over V_od at code 32 | | 1.28, 0.85 | 1.29, 0.85 | 1.26, 0.86 |
| Q_os (fC) and t_fixed (ns) | | 7.36, 31.0 | 8.02, 51.1 | 6.27, 33.9 |

The figures are from the model bench at each corner with the leaves extracted. The comparator's
delay is 8 to 11 % of the period at 16 nA and code 32, because the ramp must pass the static trip by
43 to 51 mV before x falls, so the model keeps it as its own term.

### Supply and temperature

![frequency at 16 nA against temperature and supply](range.png)

The model bench also prints the model's frequency at 16 nA from the bench sink at the points of the
supply bench (1.62, 1.80 and 1.98 V at 27 C) and of the temp bench (0, 27 and 70 C at the corner's
supply). The transistor figures in parentheses come from those two benches at the same corner.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| frequency change from 1.62 to 1.98 V at 27 C, model (supply bench) (%) | 0.39 (0.44) | 0.40 (0.46) | 0.28 (0.38) |
| frequency drift from 0 to 70 C, model (temp bench) (%) | 14.08 (14.01) | 13.56 (13.52) | 14.51 (14.42) |
| largest difference from the transistors over the six points (%) | 0.20 | 0.33 | 0.29 |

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
| period jitter, rms over the period, estimate (%) | 0.1, stretch | 0.054 | 0.047 | 0.066 |
| charging copy over the ramp (%) | | 0.045 | 0.040 | 0.053 |
| comparator at the trip (%) | | 0.023 | 0.018 | 0.030 |
| one-shot copy over the pulse (%) | | 0.010 | 0.009 | 0.013 |
| comparator copy (%) | | 0.012 | 0.009 | 0.017 |
| reset kT/C (%) | | 0.009 | 0.008 | 0.012 |

The figures are from the model bench at each corner, with the leaves extracted. Every integral runs from 1 Hz to 100 MHz, and the
comparator's bandwidth is taken as 1 / (2 t_cmp,static), where t_cmp,static is the time the ramp takes
from the DC trip to the trip in the oscillator.

## Start-up and mode changes

At power-up the mirror's gate node rises with vdd and only the control current pulls it down, so the
first good period begins 3.8 to 4.2 periods after the supply ramp at the worse of 16 and 160 nA
(startup bench, extracted, code 32 rising with the supply). When the control current arrives after the
supply, the oscillator starts 3.1 to 3.4 periods later. The one-shot answers trip's level and the reset
clears the comparator, so a start with the ramp above the trip restarts within one period (recover
bench, extracted). After a step of the control current from 16 to 160 nA the frequency settled within
2.7 to 4.4 periods, and within 1.7 to 2.1 periods after the step back, on the schematic before the
drawing and the trim bank (step bench); the step bench has not been run on the drawing.

## Long runs

A scratch deck ran the whole extracted core at code 32 from a 100 us supply ramp for 1.6 ms at 16 nA
and for 0.5 ms at 160 nA at each corner, with the freq bench's loads and step limits and the code
rising with the supply, and every clk, rst, phi1 and phi2 edge after the ramp was read:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| periods read at 16 nA, and at 160 nA | 46, 100 | 36, 83 | 60, 122 |
| spread of the settled periods at 16 nA (%) | 0.020 | 0.007 | 0.038 |
| spread of the settled periods at 160 nA (%) | 0.035 | 0.024 | 0.061 |
| clk high at 16 nA (ns) | 1515 to 1520 | 1657 to 1660 | 1305 to 1311 |
| clk high at 160 nA (ns) | 204 to 206 | 226 to 227 | 185 to 187 |

Every clk rise had its own rst pulse, no period was shorter than half the median, the phases rose in
strict turn, and both phases were never above half the supply together. The settled periods are those
after the first three that follow the ramp. These runs are not part of CI.

## Layout

![drawn core](layout.png)

The core measures 101.4 um by 49.8 um, 5055 um2 (`gt_osc.area_um2`, LVS check of
`signoff/gt_osc_core.toml`), against a budget of 6400 um2; the trim bank took 2227 um2 of it. The logic
leaves stand in one row on shared rails: the comparator with its input device between dummies at the
left, the reset switch, the one-shot with its 60 um delay resistor folded in eleven segments beside its
row and outside the well, and the phases. Each leaf puts its P and N devices on either side of a
channel of met1 tracks, shares diffusion along series stacks and joins a column's nodes with li1, so
only its ports rise to met2. Five met3 lines over the row join the leaves (rst, trip, vc, x and ios).
The mirror lies above: its input and charging devices in the common-centroid order A B B A between
dummies, each unit a 12/12 um device and its 12/1.5 um cascode on one strip, with the comparator copy at
the left end, over the comparator, and the one-shot copy at the right. The main MIM (18.05 by 11.15 um,
top plate on vc through met4 strips, bottom plate on vss in met3) lies over the mirror's matched units,
which carry only iin, ain, achg, vdd and ichg, the node that is vc itself. The trim bank stands on top:
4 rows of 16 unit squares inside a ring of dummy squares, arranged as a 2 by 8 grid of 2 by 2 sites in
common centroid. Each group's switch sits under its lower left square, the static gate lines trim0 to
trim5 run on met2 under every row, and no plate net leaves its group, so only vss, vc, a group's own
plate and the gate lines run under or beside a plate. vc reaches the top plates through met4 strips and
a spine down to the main MIM. The ports are labelled in the top cell: iin, clk, phi1, phi2 and
trim_in0 to trim_in5 on met2, vdd and vss on met1. vss taps the substrate as one net, and every n-well
is tied to vdd. The plot is drawn from the GDS by
`python3 layout/plot.py build/gds/gt_osc.gds doc/layout.png`.

## Integration

The chip's current sink on iin must stay saturated with iin 0.53 V above vss at 160 nA, the lowest
level over the four crossings, at slow_passives_low (mirror block bench, the first drawing extracted;
the redraw kept the mirror's devices and changed only its wiring, which sets no DC level). Each of clk, phi1 and phi2 is
specified with 20 fF. The substrate under the core is tapped to vss inside it, so the core's vss must
be the chip's substrate ground.

## Not yet characterised

The model holds no term in the product of the supply and temperature moves, and it has not been
compared with the transistors at any process between the corners. The step bench has not been run on
the drawing, and the curve bench not on the extracted core. The drawing with the trim bank has not been
run at the four crossings of the corners, whose runs in `doc/crossings.md` are of the first drawing. A
code changed while the oscillator runs is not characterised, because this release has no register to
apply it. These stand in `signoff/pending` or are stated here.
