# Bench sink slow to start

Two bench faults came from the current sink, whose two 800 um2 devices keep its own copy error near
0.4 %.

With `uic` every node started at 0 V, and the 16 nA reference took about 150 us to charge the sink's
gate, so the first periods of every run were slow. The benches now compute the operating point and set
only vc and rst with `.ic`.

In the first start-up run with the control current arriving 30 us after the supply, the current source
itself was stepped from zero. The sink's gate then charged at 16 nA for hundreds of microseconds and the
start counted 7 periods, which measured the bench and not the IP. The sink is now biased from the start
and an NMOS switch in series with its output ramps on, with the supply in the ordinary runs and over
1 us at the late arrival.
