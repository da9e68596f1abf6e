# garnet-tick: gt_osc

gt_osc is a nanowatt relaxation oscillator for an always-on sensor chip on SKY130 (sky130A, 1.8 V
devices). A PMOS copy of the chip's control current charges a 0.97 pF MIM capacitor. The ramp drives
the gate of an NMOS whose drain meets a second copy of the current, so the comparator draws current
only while the ramp is near its trip point. A regenerative path from that drain back onto itself
snaps the edge, a one-shot starved by a third copy empties the capacitor, and the reset pulse clears
the comparator, so every ramp starts from the same state. A toggle turns the pulse train into two
non-overlapping phases. At 16 nA of control current it runs near 30 kHz and draws about 42 nA from
vdd in all (freq bench at tt, schematic), and its frequency follows the control current from 16 to
160 nA.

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

Every figure below comes from the schematic with estimated wire loads. The rows of the specification
and of the project come from `signoff run signoff/gt_osc.toml`, and f160, vc at the end of rst and
the settling figure from `signoff sim signoff/gt_osc.toml BENCH --corner CORNER` on the bench named in
the table. The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, passives high) and
fast_hot (ff, 1.98 V, 70 C, passives low). The core is not drawn yet, so no figure is from an
extracted layout.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| frequency at 16 nA (kHz) | freq | 20 to 50 | 30.65 | 25.34 | 38.94 |
| frequency at 160 nA (kHz) | freq | | 246.1 | 208.9 | 297.1 |
| ratio f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 8.03 | 8.24 | 7.63 |
| supply current at 16 nA (nA) | freq | 100 at tt | 41.9 | | |
| good periods of 8 | freq | 8 | 8 | 8 | 8 |
| period repeat, last 8 periods, worse of 16 and 160 nA (%) | freq | 0.1 | 0.016 | 0.020 | 0.032 |
| smallest phase gap (ns) | freq | 5 | 136 | 157 | 124 |
| vc at the end of rst, 160 nA (mV) | freq | | -4.2 | -1.1 | -5.7 |
| charge beyond the two mirror branches (% of C times the swing) | freq | 50, stretch | 61 | 47 | 89 |
| spurious clk edges after a 100 us ramp at 48 nA | edges | 0 | 0 | 0 | 0 |
| trip falling after rst rises (ns) | comparator | 10 | 1.15 | 1.76 | 0.74 |
| supply shift 1.62 to 1.98 V at 27 C (%) | supply | 3 | 0.50 | 0.54 | 0.48 |
| drift 0 to 70 C (%) | temp | 30 | 15.2 | 14.8 | 15.4 |
| start-up after a 10 us ramp, worse of 16 and 160 nA (periods) | startup | 5 | 3.93 | 3.75 | 4.02 |
| start after a late 16 nA current (periods) | startup | 5 | 3.19 | 3.03 | 3.28 |
| restart with vc at vdd, trip high, rst low (periods) | recover | 5 | 0.93 | 0.94 | 0.90 |
| period sigma over mean, 30 seeds at 16 nA (%) | mismatch | 3 | 1.06 | | |

The supply current is bounded at tt only, so the freq bench's figure at the other corners is not
listed. The charge beyond the two mirror branches misses its stretch row at tt and fast_hot after
three recorded attempts. The charge bench, with each block on its own supply, splits it at tt into
41 fC a period in the mirror's comparator and one-shot copies, 61 fC in the comparator, 124 fC in the
one-shot with the clk load and about 61 fC in the phases with their loads. The open items are listed
in `signoff/pending`, and the datasheet is in `doc/datasheet.md`.

## Using it

You need the signoff tool on PATH, with ngspice and the sky130A PDK under `$PDK_ROOT`. signoff
is the project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

To simulate the oscillator at the typical corner, print its frequency and supply current and write
`build/gt_osc_tt.png` with its waveforms:

    make demo

To run the unit tests and every signoff configuration, which is what CI runs:

    make test

Both commands install the Python package (`gtosc`, with numpy, pytest and matplotlib) first.
`make demo CORNER=fast_hot VDD=1.98` runs another corner. `make crossings` runs the block benches and
the freq and edges benches at the four crossings of the corners, outside CI, and its results are
recorded in `doc/crossings.md`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and gt_osc.spice, which only wires them |
| benches/ | ngspice decks of the whole oscillator, the bench's current sink, and block benches in blocks/ |
| gtosc/ | waveform reading and measurement code called by the benches' post scripts, and the plot |
| sizing/ | scripts that sweep the PDK's devices for gm/ID, current density and delay |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest cases with signals written by the tests, and the planted faults |
| doc/ | datasheet, design review table and notes on each design failure |
