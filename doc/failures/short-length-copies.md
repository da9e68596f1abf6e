# Short copies did not hold their ratio

The first mirror made icmp and ios from devices of the input's width at a shorter length, expecting the
W/L ratio to set k. In a run over 16 and 160 nA the measured ratios were near 0.43 for icmp and 0.46 to
0.42 for ios against the 0.5 intended, and they moved with the current.

Cause: in weak inversion the short devices' threshold and DIBL differ from the L = 12 um input device,
so the W/L ratio alone does not set the copy.

Fix: the copies are kept as they are and their measured ratios are used. The comparator's trip and the
one-shot's capacitor were sized with k near 0.43 and 0.45, and the frequency at 16 nA lands near 30 kHz
at tt. ios uses L = 6 um, long enough that its ratio changes by under 10 % from 16 to 160 nA.
