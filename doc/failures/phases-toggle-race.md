# Toggle raced through both latches

The first toggle was a master-slave pair of transmission-gate latches clocked by rst and one local
inverter. In the whole oscillator at tt the phases skipped a period at 16 nA (good_periods 7 of 8),
while the block bench with a 1 ns rst edge passed.

Cause: rst falls in about 3 ns, because it drives the reset switch gate. During the fall the master's
pmos pass device opens before the slave's pmos closes, so the new toggle value ran through both latches
and the state changed a second time.

Fix: the toggle is now a three-latch edge-triggered flip-flop of NAND gates, which needs no complementary
clock and holds its state while rst stays high. The block bench drives rst through a minimum inverter
into 15 fF, so that it sees the slow edge of the whole circuit.
