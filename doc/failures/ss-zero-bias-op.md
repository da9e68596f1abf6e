# Operating point at zero supply failed at slow_cold

The startup bench at slow_cold stopped before its first step: the operating point with vdd at 0 V
failed in gmin and source stepping, with a singular matrix at the comparator's Schmitt output. The
same deck converged at tt and fast_hot, and with vdd held at 0.2 or 0.5 V.

Cause: the comparator's weak feedback NMOS was nfet_01v8 at W 0.42 um and L 20 um. Removing that one
device let the operating point converge, and so did L 8, 10 or 16 um at W 0.42 um, or W 0.5 um at
L 20 um. At W 0.42 um and L 19.9 or 20 um the ss model of that bin leaves an internal drain node
with no conductance at zero bias.

Fix: the feedback device is W 0.5 um, L 20 um, which keeps its weak pull within 20 % of the old one.
Avoid W 0.42 um with L near 20 um for nfet_01v8.
