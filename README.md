# garnet-tick: gt_osc

gt_osc is a nanowatt relaxation oscillator for an always-on sensor chip on SKY130 (sky130A, 1.8 V
devices). A PMOS copy of the chip's control current charges a 0.97 pF MIM capacitor. The ramp drives
the gate of an NMOS whose drain meets a second copy of the current, so the comparator draws current
only while the ramp is near its trip point. A latch with pulses back onto the NMOS drain snaps the edge, a one-shot starved by a
third copy empties the capacitor, and a toggle turns the pulse train into two non-overlapping phases.
At 16 nA of control current it runs near 30 kHz and draws about 44 nA from vdd in all (freq bench at
tt, schematic), and its
frequency follows the control current from 16 to 160 nA.

## Block diagram

```
 iin (I, sunk by the chip)
  |
 [gt_mirror] --ichg = I ----------------------> vc --+--> [gt_ramp] 0.97 pF MIM, reset NMOS
  |   |                                              |          ^
  |   +--icmp = 0.43 I --> x --+                     |          | rst
  |                            v                     v          |
  |                      [gt_comparator] NMOS(vc) against icmp, latch with pulses on x
  |                                                  | trip     |
  +--ios = 0.45 I ----------------------------> [gt_oneshot] t_os = Q / I --rst--+--> clk
                                                                                  |
                                                           [gt_phases] toggle, non-overlap --> phi1, phi2
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| iin | input | control current sunk by the chip, 16 nA nominal, 16 to 160 nA. iin sits 0.53 V or more above vss at 160 nA, slow_cold (a scratch run of the mirror alone, schematic, not kept in the project) |
| clk | output | one rising edge per period, high for the reset pulse, full swing |
| phi1, phi2 | outputs | two non-overlapping phases at f/2, low together for the whole reset pulse |

Every output is specified with a 20 fF load.

## Results

Every figure below comes from the schematic with estimated wire loads, simulated by
`signoff sim signoff/gt_osc.toml BENCH --corner CORNER` on the bench named in the table. The corners
are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, passives high) and fast_hot (ff, 1.98 V, 70 C,
passives low). The core is not drawn yet, so no figure is from an extracted layout.

| figure | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| frequency at 16 nA (kHz) | freq | 20 to 50 | 30.42 | 25.09 | 38.65 |
| frequency at 160 nA (kHz) | freq | | 242.5 | 206.5 | 292.4 |
| ratio f(160 nA) / f(16 nA) | freq | 7.0 to 10.0 | 7.97 | 8.23 | 7.56 |
| supply current at 16 nA (nA) | freq | 100 at tt | 43.5 | 40.5 | 48.4 |
| good periods of 8 | freq | 8 | 8 | 8 | 8 |
| smallest phase gap (ns) | freq | 5 | 194 | 202 | 181 |
| vc at the end of rst, 160 nA (mV) | freq | | -3.6 | -1.7 | -4.9 |
| charge beyond the two mirror branches (% of C times the swing) | freq | 50, stretch | 72 | 54 | 104 |
| supply shift 1.62 to 1.98 V at 27 C (%) | supply | 3 | 0.52 | 1.07 | 0.56 |
| drift 0 to 70 C (%) | temp | 30 | 14.6 | 14.9 | 15.3 |
| start-up after a 10 us ramp, worse of 16 and 160 nA (periods) | startup | 5 | 3.88 | 3.67 | 4.01 |
| start after a late 16 nA current (periods) | startup | 5 | 3.17 | 3.04 | 3.22 |
| restart with vc at vdd, trip high, rst low (periods) | recover | 5 | 0.00 | 0.00 | 0.94 |
| settling after a 16 to 160 nA step and back (periods) | step | | 3.20 | 2.69 | 4.38 |
| period sigma over mean, 30 seeds at 16 nA (%) | mismatch | 3 | 1.05 | | |

The charge beyond the two mirror branches misses its stretch row at every corner. In a scratch copy of the
freq bench at tt (schematic, not kept in the project) with each block on its own supply, the comparator
took about 60 fC a period of it, the one-shot 140 fC, the phases and their loads 100 fC and the
mirror's small copies 65 fC. The open items are listed in `signoff/pending`, and the datasheet is
in `doc/datasheet.md`.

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
`make demo CORNER=fast_hot VDD=1.98` runs another corner.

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
