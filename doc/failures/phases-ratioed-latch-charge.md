# Ratioed toggle latches drew more charge than the flip-flop

The first cut of the low-charge toggle was a master and a slave of cross-coupled minimum inverters,
written through minimum NMOS pull-downs. The master was written by the phases and the slave by rst and
the master. It toggled at every corner, but in a scratch copy of the phases bench at tt (schematic, not
kept in the project) with each part on its own supply it took 82 fC a period of its own, against 65 fC
for the NAND flip-flop. The master took 35 fC and the slave 36 fC, about three times the charge of
their nodes.

Cause: each write fought the hvt pull-up of the latch until the far inverter flipped. The phases rise
in 3 to 5 ns and rst in 1 to 3 ns, so the write device passed the pull-up's whole current for a
nanosecond or more at every flip.

Fix: no latch is written against its own pull-up. The master is two NMOS followers of the phases, which
float only while rst is high. The slave is a pair of AOI gates, in which the master node that pulls
one side down also turns off that side's hvt pull-up, because its gate then sits only a V_T below the
supply. The same bench took 28 fC at tt (phases bench, tt, schematic).
