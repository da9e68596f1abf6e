# Jitter estimate: first readings of the noise deck

## What failed

The first runs of the noise deck behind `python3 -m gtosc.jitter` gave three wrong readings, all at
tt with the leaves extracted.

The comparator's input-referred noise at vc read 68 V/sqrt(Hz) at 1 Hz. The capacitance on vc read
0.79 pF, while the MIM alone reads 0.97 pF and the ramp in the oscillator charges at 14.3 mV/us
from 16 nA, or 1.12 pF. A DC sweep of vc found the comparator already tripped at 0.40 V, with x
low and trip high over the whole sweep.

## Cause

The probe at x and the second control source both carried an AC magnitude of 1 during the AC and
noise runs, so the 1 A probe current swamped the reading at vc. The mirror's charging copy was tied
to vc in the comparator's part of the deck and added a negative imaginary admittance of about
0.33 pF at 1 kHz. Its cause was not traced, because the copy's own noise does not belong in that
part anyway. The operating point settled with the comparator's latch holding x low, which is a
valid state while rst is low.

## Fix

Every AC source is at 0 except the input of the run in progress, which is switched on with `alter`
just before it. The copy that charges vc in the oscillator is held on its own source in the
comparator's part, and vc then reads 1.12 pF, within 1 % of the slope in the timing deck. A
`.nodeset` with x at the supply and trip at 0 V starts the sweep on the branch before the trip,
and the script fails if x sits below half the supply at the bias.

## Note

The kit models the body of every poly resistor as a voltage-dependent resistor, which ngspice turns
into a source without noise. A sky130_fd_pr__res_xhigh_po of 440 kOhm gave 1.9 nV/sqrt(Hz), the
noise of its heads alone, against 85 nV/sqrt(Hz) from a plain resistor of the same value. The
mirror, ramp and comparator hold no poly resistor, and the script refuses a netlist where one of
them does. The one-shot's delay resistor is outside the noise deck.
