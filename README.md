# garnet-tick: gt_osc

gt_osc is a nanowatt relaxation oscillator for an always-on sensor chip on SKY130 (sky130A, 1.8 V
devices). A PMOS copy of the chip's control current charges a 0.97 pF MIM capacitor. The ramp drives
the gate of an NMOS whose drain meets a second copy of the current, so the comparator draws current
only while the ramp is near its trip point. A regenerative path from that drain back onto itself
snaps the edge, a one-shot starved by a third copy empties the capacitor, and the reset pulse clears
the comparator, so every ramp starts from the same state. A toggle turns the pulse train into two
non-overlapping phases. At 16 nA of control current it runs near 29 kHz and draws about 45 nA from
vdd in all (freq bench at tt on the extracted core), and its frequency follows the control current
from 16 to 160 nA.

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

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| iin | input | control current sunk by the chip, 16 nA nominal, 16 to 160 nA. iin sits 0.53 V or more above vss at 160 nA, slow_cold (mirror block bench, schematic) |
| clk | output | one rising edge per period, high for the reset pulse, full swing |
| phi1, phi2 | outputs | two non-overlapping phases at f/2, low together for the whole reset pulse |

Every output is specified with a 20 fF load.

## Results

The core is drawn by `layout/gt_osc.py`. The whole core, its five leaf cells included, passes the
kit's DRC (Magic and KLayout) with no violation and netgen's LVS with a match in
`signoff/gt_osc_core.toml`, and each leaf cell is matched again when signoff extracts it for
`signoff/gt_osc.toml`. Every locked row of
`signoff/gt_osc.toml` is judged with each leaf cell extracted from its GDS, and `signoff/gt_osc_core.toml`
holds function, f16, ratio and idd16 on the whole extracted core, wiring between the blocks included.
The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, passives high) and fast_hot (ff,
1.98 V, 70 C, passives low).

Each figure below is from `signoff sim CONFIG BENCH --corner CORNER --out build/runs/...` on the
bench named in the table, one corner a run, on the redrawn leaves and core. "Extracted" is the leaves extracted
(`signoff/gt_osc.toml`). The schematic figure follows in parentheses, from the same bench on the
schematic with its estimated wire loads, in the runs made before the drawing.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| frequency at 16 nA (kHz) | freq | 20 to 50 | 29.72 (30.67) | 24.52 (25.36) | 37.81 (38.96) |
| frequency at 160 nA (kHz) | freq | | 238.2 (246.1) | 201.3 (208.9) | 288.1 (297.1) |
| ratio f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 8.01 (8.03) | 8.21 (8.24) | 7.62 (7.63) |
| supply current at 16 nA (nA) | freq | 100 at tt | 44.4 (42.5) | | |
| good periods of 8 | freq | 8 | 8 | 8 | 8 |
| period repeat, last 8 periods, worse of 16 and 160 nA (%) | freq | 0.1 | 0.027 (0.021) | 0.016 (0.017) | 0.030 (0.044) |
| smallest phase gap (ns) | freq | 5 | 146 (135) | 182 (160) | 134 (123) |
| vc at the end of rst, 160 nA (mV) | freq | | -4.0 (-4.2) | -0.3 (-1.1) | -5.7 (-5.7) |
| charge beyond the two mirror branches (% of C times the swing) | freq | 50, stretch | 77 (65) | 59 (49) | 112 (95) |
| spurious clk edges after a 100 us ramp at 48 and 160 nA | edges | 0 | 0 | 0 | 0 |
| period repeat at 160 nA after a 100 us ramp (%) | edges | 0.1 | 0.027 (0.023) | 0.015 (0.022) | 0.039 (0.043) |
| trip falling after rst rises (ns) | comparator | 10 | 1.58 (1.15) | 2.39 (1.76) | 1.01 (0.74) |
| supply shift 1.62 to 1.98 V at 27 C (%) | supply | 3 | 0.49 (0.50) | 0.50 (0.54) | 0.42 (0.48) |
| drift 0 to 70 C (%) | temp | 30 | 14.2 (15.2) | 13.7 (14.8) | 14.7 (15.4) |
| start-up after a 10 us ramp, worse of 16 and 160 nA (periods) | startup | 5 | 3.80 (3.91) | 3.62 (3.74) | 3.90 (4.01) |
| start after a late 16 nA current (periods) | startup | 5 | 3.09 (3.18) | 2.98 (3.06) | 3.16 (3.27) |
| restart with vc at vdd, trip high, rst low (periods) | recover | 5 | 0.93 (0.93) | 0.94 (0.94) | 0.89 (0.90) |
| period sigma over mean, 30 seeds at 16 nA (%) | mismatch | 3 | 0.91 (1.06) | | |
| model against transistors at 16 nA (%) | model | 3 | 0.12 | 0.14 | 0.17 |
| model against transistors at 160 nA (%) | model | 3 | 0.24 | 0.13 | 0.28 |
| period jitter at 16 nA, estimate from .noise (% rms) | model | 0.1, stretch | 0.058 | 0.050 | 0.073 |

On the whole extracted core (`signoff/gt_osc_core.toml`, freq bench, and the LVS check for the
area):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| frequency at 16 nA (kHz) | 20 to 50 | 28.98 | 23.98 | 36.76 |
| margin of f16 above its 20 kHz limit (%) | | 44.9 | 19.9 | 83.8 |
| frequency at 160 nA (kHz) | | 232.0 | 196.5 | 280.0 |
| ratio f(160 nA) / f(16 nA) | 7.0 to 10.0 | 8.01 | 8.19 | 7.62 |
| supply current at 16 nA (nA) | 100 at tt | 45.3 | | |
| good periods of 8 | 8 | 8 | 8 | 8 |
| charge beyond the two mirror branches (%) | 50, stretch | 84 | 64 | 122 |
| core area (um2) | 6400, budget of the architecture | 2828 | | |

Every leaf is drawn on logic rows: P and N devices face a channel of met1 tracks, series stacks share
their diffusion, li1 straps join the nodes of a column, and met2 and met3 run only between leaves.
The logic nets carry 0.1 to 6.8 fF of wiring in the leaves, and on the core rst carries 21.5 fF, trip
8.3 fF, x 7.4 fF and ios 7.2 fF (82.5, 25.2, 35.6 and 23.8 fF in the first drawing; wiring report
`python3 -m gtosc.wiring build/extracted/gt_osc.spice` after `signoff extract`). The one-shot's t_os
at 16 nA is 1038 ns extracted against 882 ns on the schematic (oneshot block bench, tt), and f16 on the
core at slow_cold keeps 19.9 % above its lower limit. The drawing still costs 7 % of f16 at tt against
the schematic (31.25 kHz, freq bench), term by term in the failure note "Layout: wiring several times
the estimated loads". The charge beyond the two mirror branches is about half of what the first
drawing gave and still misses its stretch row, after the attempts recorded in the failure note
"Supply charge beyond the mirror branches: six attempts". The supply current is bounded at tt only,
so the freq bench's figure at the other corners is not listed. Runs at the four crossings of the
corners are in `doc/crossings.md`, the open items in `signoff/pending`, and the datasheet in
`doc/datasheet.md`.

![drawn core](doc/layout.png)

The plot is drawn from the GDS by `python3 layout/plot.py build/gds/gt_osc.gds doc/layout.png`, after
`make layout`. The logic leaves stand in one row along the bottom, from the left the comparator, the
reset switch, the one-shot with its folded delay resistor and the phases, on shared vdd and vss rails.
Five met3 lines above them join the leaves (rst, trip, vc, x and ios), and the mirror's row lies on
top, with its comparator copy over the comparator and the MIM over its matched units, which carry
only quiet nets.

The design has no synthesised logic. The toggle and the non-overlap gates of the phases are
transistor gates in the core, simulated with the rest of it, so the check's logic items (a
self-checking bench around the model, the reset test in Icarus and the OpenROAD flow) do not apply.
They will once a trim register arrives with a trim DAC.

## Using it

You need the signoff tool on PATH, with ngspice and the sky130A PDK under `$PDK_ROOT`. signoff
is the project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

To simulate the oscillator at the typical corner, print its frequency and supply current and write
`build/gt_osc_tt.png` with its waveforms:

    make demo

To run the unit tests, draw the layout and run every signoff configuration, which is what CI runs:

    make test

Both commands install the Python package (`gtosc`, with numpy, gdstk, pytest and matplotlib) and
write the GDS of the five leaf cells and the core to `build/gds/` with `make layout` first. The GDS
is never committed. `make demo CORNER=fast_hot VDD=1.98` runs another corner. `make crossings` runs
the block benches and the freq and edges benches at the four crossings of the corners, and the freq
bench on the extracted core there, outside CI, and its results are recorded in `doc/crossings.md`.
`make plots` redraws the committed plots. The frequency model, its bench and the jitter estimate are
described in `doc/datasheet.md`. The model gives f(I, vdd, T) from 16 to 160 nA over 1.62 to 1.98 V
and 0 to 70 C at each corner's process, and stays within 0.28 % of the supply and temp benches at
their points (model, supply and temp benches at each corner, extracted leaves).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, gt_osc.spice, which only wires them, and gt_osc_core.spice, which includes them all for the drawn core |
| layout/ | the gdstk script that draws the leaf cells and the core, and the plot of a drawn cell |
| benches/ | ngspice decks of the whole oscillator, the bench's current sink, and block benches in blocks/ |
| gtosc/ | waveform reading and measurement code called by the benches' post scripts, the frequency model and its bench, the jitter estimate and the plot |
| sizing/ | scripts that sweep the PDK's devices for gm/ID, current density and delay |
| signoff/ | the locked limits, the configurations of the leaves and of the drawn core, and the pending list |
| tests/ | pytest cases with signals written by the tests, and the planted faults |
| doc/ | datasheet, design review table and notes on each design failure |
