# Toggle pass devices wired gate for source

The first gt_phases netlist toggled once and then stopped. In the block bench phi1 stayed high and
phi2 low after the second rst pulse, and the master node sat near 0.48 V instead of a rail.

Cause: the four pass devices of the two latches were written with the data node on the gate pin and
the clock on the source pin, so the master never followed the toggle node.

Fix: the pass devices were rewired drain, clock gate, data source. The transmission-gate latches were
later replaced by the NAND flip-flop for the race described in the toggle race note.
