# Toggle resolved wrongly at a 10 ns step

With the flip-flop of NAND gates the freq bench at tt still lost a toggle now and then at 16 nA, and the
lost edge moved when the step changed. A run with a 0.2 ns step and one with a 2 ns step toggled on every
rst edge, a run with ngspice's default 10 ns step did not, and `trtol=1` alone did not cure it.

Cause: with a 10 ns step the rising edges of trip and rst and the toggle's own feedback fall in one time
step. The solver then picks either stable state of the flip-flop, because the order of the events within
the step is lost.

Fix: every bench caps the step at 2 ns in its 16 nA runs. The 160 nA runs already use a 1 ns step. A 220 us
run at 16 nA took about 60 s with the cap against 14 s without it.
