# Comparator: crowbar in the Schmitt trigger on x

## What failed

The extra_charge row read 184 % at tt and 618 % at fast_hot on the freq bench, against a limit of
50 %. A loop run at tt with the comparator on its own supply put 645 fC per period into the
comparator, ten times its budget of about 66 fC. The one-shot took 136 fC, the phases 101 fC and the
mirror's comparator and one-shot copies 70 fC.

## Cause

x moves at about 1 V/us, both while XMN1 overtakes icmp near the trip and while icmp recharges x after
the reset. The Schmitt trigger read x with an NMOS and an hvt PMOS of L = 0.5 um, and both conducted
while x crossed their thresholds. The comparator drew 0.5 to 2 uA for about 0.5 us on each edge, most
of it while x rose after the reset.

## Fix

The Schmitt trigger is replaced by a latch whose set stack (PMOS on x) is armed only while trip is low
and whose clear stack (NMOS on x) is armed only while trip is high, so x never drives two conducting
stacks. A pull-down pulse on x at the set and a pull-up pulse at the clear, each ended three gates
later, take x to a rail within a nanosecond, so every gate after the latch sees a sharp edge. The same
loop run now puts 61 fC per period into the comparator at tt. The freq bench reads 72 % at tt,
103 % at fast_hot and 54 % at slow_cold. The rest is in the one-shot, the phases and the mirror copies.
