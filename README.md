# garnet-tick: gt_osc

gt_osc is a nanowatt relaxation oscillator for an always-on sensor chip on SKY130 (sky130A, 1.8 V
devices). A PMOS copy of the chip's control current charges a MIM capacitor of about 0.9 pF, part of
which is a 6-bit trim bank set by the trim_in inputs. The ramp drives
the gate of an NMOS whose drain meets a second copy of the current, so the comparator draws current
only while the ramp is near its trip point. A regenerative path from that drain back onto itself
snaps the edge, a one-shot starved by a third copy empties the capacitor, and the reset pulse clears
the comparator, so every ramp starts from the same state. A toggle turns the pulse train into two
non-overlapping phases. At 16 nA of control current and the reset trim code 32 it runs near
31.4 kHz and draws about 46 nA from vdd in all (freq bench at tt on the extracted core), the trim
reaches 32.768 kHz at every corner to within half of its 1.13 to 1.73 % step, and its frequency
follows the control current from 16 to 160 nA.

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

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| iin | input | control current sunk by the chip, 16 nA nominal, 16 to 160 nA. iin sits 0.53 V or more above vss at 160 nA, slow_cold (mirror block bench, schematic) |
| clk | output | one rising edge per period, high for the reset pulse, full swing |
| phi1, phi2 | outputs | two non-overlapping phases at f/2, low together for the whole reset pulse |
| trim_in0 .. trim_in5 | inputs | trim code, trim_in5 the most significant, full-swing logic levels on vdd. A higher code adds C and lowers f. Static in this release: hold the code while the oscillator runs |

Every output is specified with a 20 fF load.

## Results

The core is drawn by `layout/gt_osc.py`. The whole core, its six leaf cells included, passes the kit's
DRC (Magic and KLayout) with no violation and netgen's LVS with a match, and each leaf cell is matched
again when signoff extracts it for `signoff/gt_osc.toml`. Every locked row of `signoff/gt_osc.toml` is
judged with each leaf cell extracted from its GDS, at the reset code 32, and `signoff/gt_osc_core.toml`
holds function, f16, ratio and idd16 and the trim's rows on the whole extracted core, wiring between the
blocks included. The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, passives high) and
fast_hot (ff, 1.98 V, 70 C, passives low).

Each figure below is from `signoff sim CONFIG BENCH --corner CORNER` on the bench named in the table,
one corner a run, on the drawing with the trim bank. "Extracted" is the leaves extracted
(`signoff/gt_osc.toml`). The schematic was not run again with the trim bank.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| frequency at 16 nA, code 32 (kHz) | freq | 20 to 50 | 32.26 | 26.10 | 41.71 |
| frequency at 160 nA, code 32 (kHz) | freq | | 258.3 | 214.1 | 317.8 |
| ratio f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 8.01 | 8.20 | 7.62 |
| supply current at 16 nA (nA) | freq | 100 at tt | 45.3 | | |
| good periods of 8 | freq | 8 | 8 | 8 | 8 |
| period repeat, last 8 periods, worse of 16 and 160 nA (%) | freq | 0.1 | 0.010 | 0.015 | 0.044 |
| smallest phase gap (ns) | freq | 5 | 147 | 182 | 133 |
| vc at the end of rst, 160 nA (mV) | freq | | -4.4 | -0.3 | -6.7 |
| charge beyond the two mirror branches (% of C times the swing) | freq | 50, stretch | 83 | 62 | 123 |
| spurious clk edges after a 100 us ramp at 48 and 160 nA | edges | 0 | 0 | 0 | 0 |
| period repeat at 160 nA after a 100 us ramp (%) | edges | 0.1 | 0.013 | 0.019 | 0.042 |
| trip falling after rst rises (ns) | comparator | 10 | 1.55 | 2.39 | 1.01 |
| supply shift 1.62 to 1.98 V at 27 C (%) | supply | 3 | 0.44 | 0.46 | 0.38 |
| drift 0 to 70 C (%) | temp | 30 | 14.0 | 13.5 | 14.4 |
| start-up after a 10 us ramp, worse of 16 and 160 nA (periods) | startup | 5 | 4.03 | 3.79 | 4.19 |
| start after a late 16 nA current (periods) | startup | 5 | 3.27 | 3.11 | 3.38 |
| restart with vc at vdd, trip high, rst low (periods) | recover | 5 | 0.90 | 0.93 | 0.84 |
| period sigma over mean, 30 seeds at 16 nA (%) | mismatch | 3 | 0.95 | | |
| model against transistors at 16 nA (%) | model | 3 | 0.17 | 0.17 | 0.24 |
| model against transistors at 160 nA (%) | model | 3 | 0.21 | 0.11 | 0.24 |
| model against transistors at codes 0 and 63, 16 nA, worse (%) | model | 3 | 0.59 | 0.12 | 1.21 |
| period jitter at 16 nA, estimate from .noise (% rms) | model | 0.1, stretch | 0.054 | 0.047 | 0.066 |

The trim, from the trim bench (the code closest to 32.768 kHz at 16 nA, found on transistor runs) and
the trimdnl bench:

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| best code, extracted | trim | | 31 | 16 | 58 |
| its error from 32.768 kHz at the bench sink's current, extracted (%) | trim | 0.5 | 0.50 | 0.32 | 0.14 |
| step of f at that code, extracted (%) | trim | | 1.13 | 1.73 | 0.76 |
| codes to spare at the nearer end, extracted | trim | 2 | 31 | 16 | 5 |
| best code, extracted core | trim | | 28 | 14 | 55 |
| its error from 32.768 kHz at the bench sink's current, extracted core (%) | trim | 0.5 | 0.12 | 0.10 | 0.08 |
| step of f at that code, extracted core (%) | trim | | 1.14 | 1.64 | 0.86 |
| codes to spare at the nearer end, extracted core | trim | 2 | 28 | 14 | 8 |
| frequency at codes 0 and 63, extracted (kHz) | trim | | 51.7, 23.8 | 43.9, 18.8 | 63.4, 31.5 |
| largest step of C from C_unit, 30 seeds (C_unit) | trimdnl | 0.5 | 0.14 | | |

On the whole extracted core (`signoff/gt_osc_core.toml`, freq bench at code 32, and the LVS check for
the area):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| frequency at 16 nA (kHz) | 20 to 50 | 31.38 | 25.48 | 40.45 |
| distance from 32.768 kHz at tt, and margin above the 20 kHz limit at slow_cold (%) | | -4.2 | 27.4 | |
| frequency at 160 nA (kHz) | | 251.1 | 208.6 | 308.0 |
| ratio f(160 nA) / f(16 nA) | 7.0 to 10.0 | 8.00 | 8.19 | 7.61 |
| supply current at 16 nA (nA) | 100 at tt | 46.3 | | |
| good periods of 8 | 8 | 8 | 8 | 8 |
| charge beyond the two mirror branches (%) | 50, stretch | 91 | 68 | 134 |
| core area (um2) | 6400, budget of the architecture | 5055 | | |

The trim bank costs 2227 um2 of the core's area (2828 um2 before it). The planted faults are listed
with the configurations; trim_bits_swapped fails trim_linear, and oneshot_large_capacitor, which f16
caught at slow_cold before the trim bank, is no longer caught and stands in `signoff/pending`.

The trim is a bank of 63 MIM unit squares on vc (gt_trim), 2.4 um each, switched at their bottom
plates by NMOS whose gates are trim_in0 to trim_in5. At code 32, the reset code of the register that
will drive it, the drawn core runs 4.2 % below 32.768 kHz at tt, because fast_hot needs most of the
bank's upper half, and the margin of f16 above its lower limit at slow_cold has grown from 19.9 % to
27.4 %. At the bench sink's current, about 1 % above 16 nA, the trim bench finds a code within 0.5 % of
32.768 kHz at every corner. At 16 nA the best code misses 0.5 % at tt and slow_cold on the extracted
core. The step at slow_cold is 1.6 to 1.7 % of f, so a part there is trimmed to 0.85 % in the worst
case; the rows are met at the three corners by where each corner's target falls between two codes,
and with the leaves extracted the tt corner lands at 0.498 %. The design review and the failure note
"Trim: the range ran out at fast_hot" give the reasons for the unit size. trim_in is static in this
release: a code changed while the oscillator runs is not yet applied at a safe instant, which the
register will do at clk's falling edge.

![frequency against trim code](doc/trim.png)

The plot shows the frequency at 16 nA against the code from the model (lines) with the trim bench's
transistor runs over it (points), at each corner with the leaves extracted (`make plots`).
`make trimsweep` runs all 64 codes at tt on the extracted core, outside CI, and writes
`doc/trimsweep.md`.

Every leaf is drawn on logic rows: P and N devices face a channel of met1 tracks, series stacks share
their diffusion, li1 straps join the nodes of a column, and met2 and met3 run only between leaves.
The charge beyond the two mirror branches misses its stretch row, after the attempts recorded in the
failure note "Supply charge beyond the mirror branches: six attempts"; the smaller C on vc at code 32
makes the same charge a larger share of C times the swing than in the release before the trim. The
supply current is bounded at tt only, so the freq bench's figure at the other corners is not listed.
Runs at the four crossings of the corners are in `doc/crossings.md` (of the first drawing), the open
items in `signoff/pending`, and the datasheet in `doc/datasheet.md`.

![drawn core](doc/layout.png)

The plot is drawn from the GDS by `python3 layout/plot.py build/gds/gt_osc.gds doc/layout.png`, after
`make layout`. The logic leaves stand in one row along the bottom, from the left the comparator, the
reset switch, the one-shot with its folded delay resistor and the phases, on shared vdd and vss rails.
Five met3 lines above them join the leaves (rst, trip, vc, x and ios). The mirror's row lies above,
with its comparator copy over the comparator and the main MIM over its matched units, which carry only
quiet nets. The trim bank stands on top: 4 rows of 16 unit squares in a ring of dummies, in groups of
four on one switch (bits 2 to 5), a pair (bit 1) and a single unit (bit 0), whose plates never leave
their group and whose sites form a common-centroid grid.

The design has no synthesised logic yet. The toggle and the non-overlap gates of the phases are
transistor gates in the core, simulated with the rest of it, so the check's logic items (a
self-checking bench, the reset test in Icarus and the OpenROAD flow) do not apply. They will once the
trim register arrives.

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
write the GDS of the six leaf cells and the core to `build/gds/` with `make layout` first. `make test`
runs the two signoff configurations side by side and prints their logs in turn. The GDS
is never committed. `make demo CORNER=fast_hot VDD=1.98` runs another corner. `make crossings` runs
the block benches and the freq and edges benches at the four crossings of the corners, and the freq
bench on the extracted core there, outside CI, and its results are recorded in `doc/crossings.md`.
`make plots` redraws the committed plots. The frequency model, its bench and the jitter estimate are
described in `doc/datasheet.md`. The model gives f(I, vdd, T) from 16 to 160 nA over 1.62 to 1.98 V
and 0 to 70 C at each corner's process, and stays within 0.33 % of the supply and temp benches at
their points (model, supply and temp benches at each corner, extracted leaves). It gives f at every
trim code from C(code) = C(32) + (code - 32) C_unit and the comparator's overdrive along the code, and
stays within 1.21 % of the transistors at codes 0 and 63 (model bench, extracted leaves).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, gt_osc.spice, which only wires them, and gt_osc_core.spice, which includes them all for the drawn core |
| layout/ | the gdstk script that draws the leaf cells and the core, and the plot of a drawn cell |
| benches/ | ngspice decks of the whole oscillator, the bench's current sink, and block benches in blocks/ |
| gtosc/ | waveform reading and measurement code called by the benches' post scripts, the frequency model and its bench, the trim search and sweep, the jitter estimate and the plots |
| sizing/ | scripts that sweep the PDK's devices for gm/ID, current density and delay |
| signoff/ | the locked limits, the configurations of the leaves and of the drawn core, and the pending list |
| tests/ | pytest cases with signals written by the tests, and the planted faults |
| doc/ | datasheet, design review table and notes on each design failure |
