# Toggle latch held at its balance point

With a symmetric slave latch, the operating point of the block with rst low settled with q and qb both
at 0.71 V and both phases at 0.69 V at tt (a scratch deck, schematic, not kept in the project). The
master nodes then sat near 0 V, so rst wrote nothing. In a scratch bench of the block at fast_hot
(schematic, not kept in the project) with the step capped at 2 ns, both phases stayed at 0.72 V for the
whole run. In the freq bench at tt (schematic) the first period at 16 nA had both phases at 0.69 V
before the toggle left the balance point.

Cause: a symmetric latch has a valid DC solution at its balance point, and the solver reaches it from
a symmetric start. A transient without noise only leaves it through rounding, which a 2 ns step damps
out. With both phases equal, each master node is pulled down as hard as it is pulled up, so nothing
pushes the latch to either side.

Fix: the slave is skewed by a standard V_T pull-up on q and an lvt pull-down on qb. At its balance
point q then sits about 0.1 V below qb, which the phase gates read as phi2 high and phi1 low (1.77 and
0.05 V at tt). m is driven high, and the next rst pulse writes a rail state however long the time
step is. The freq bench at tt now starts with phi2 high from the first period, and the same scratch
bench toggles at every corner and supply crossing with steps of 2 and 10 ns.
