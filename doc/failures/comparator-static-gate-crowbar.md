# Comparator: crowbar in a static set gate on x

## What failed

The first comparator with an rst input held its state in a static gate, set = (not rst) and (not x or
set), with an L = 8 NMOS pull-down through x and a minimum PMOS pull-up. In the comparator block
bench at tt it took 203 fC per period at 16 nA, against 61 fC for the latch it replaced, and its delay
from x at half the supply to trip was 231 ns.

## Cause

Near the trip x falls at about 0.5 V/us, because only the few nA by which XMN1 exceeds icmp discharge
it. The set node could rise only once the PMOS on x outran the pull-down, which x itself still held on
at about 1 V. For about 500 ns the gate carried up to 440 nA from vdd to vss before XSNAP closed the
loop (scratch copy of the comparator bench at tt, schematic).

## Fix

The set gate is replaced by a sense path with a diode load. XSENSE, a PMOS on x, feeds a
diode-connected NMOS, and XSNAP mirrors that current back onto x at twice the size. The diode has no
pull-down of its own to fight, so only XSENSE's current flows, and it is in the nA range until the
loop gain reaches one and x falls away in a few ns. An hvt inverter on x, which conducts only once x
is well below the point where XSENSE starts, gives trip and holds x low through XHOLD until rst. The
diode holds the sense node near vss between edges, so no node waits on leakage. The comparator bench
at tt now gives 64 fC per period and a delay of 5 ns.
