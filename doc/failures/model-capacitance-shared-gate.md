# Model: capacitance on vc read through the mirror's shared gate

## What failed

The first complete parameter set of the frequency model, from the model bench's block decks at tt with
the leaves extracted, put the ramp term C (Vtrip - Vrst) / (k_chg I - I_leak) 2.6 % short of the ramp
in the same run's timing deck at 160 nA (3.716 us against 3.814 us) and 1.3 % short at 16 nA
(30.52 us against 30.92 us). The model's frequency read about 2.3 % high at 160 nA (218.0 kHz against
213.2 kHz from the freq bench at tt, extracted).

## Cause

The capacitance deck read C on vc as Im(Y)/omega with one gt_mirror feeding both ichg and icmp, and
the current read at the vc source included the mirror's output. Near the trip the comparator's gain
from vc to x is large, and the swing of x reached the mirror's shared gate through the icmp device,
so ichg moved with x. The reading fell from 1.11 pF to 0.18 pF over the last 35 mV below the trip at
160 nA, a negative capacitance that the ramp never sees because x leaves vdd by only about 0.17 V
before the comparator snaps. The ramp of the timing deck, read as k_chg I over its slope, showed C
rising steadily to 1.11 pF at 16 nA and 1.13 pF at 160 nA up to the trip. The charge-averaged C came
out at 1088 fF and 1086 fF instead of the 1100 fF and 1105 fF that the ramp needs.

A first repair fed icmp from a second bench sink on the same reference node. The two sinks' diodes
then shared the reference current, icmp fell to half and the comparator latched 40 mV early in the
operating point, which the deck's state check caught.

## Fix

The capacitance deck feeds icmp to x from a second gt_mirror on its own bench sink and reference
current, and holds the first mirror's icmp output at half the supply. The swing of x then reaches
only XMN1's own gate-drain capacitance, which is part of C. The readings rise smoothly to the trip,
and the model agrees with the transistors within 0.14 % at 16 nA and 0.34 % at 160 nA (model bench,
tt, extracted).
