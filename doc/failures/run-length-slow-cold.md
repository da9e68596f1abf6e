# 16 nA runs too short at slow_cold

The freq bench at slow_cold stopped in its post script with "clk has 5 rising edges and 6 are needed".
At 25 kHz a 220 us run holds only five edges, and the post needs four whole periods and the one
before them.

Fix: the 16 nA run of the freq bench is 320 us long, and the supply and temp runs 260 us, enough for
the lower limit of 20 kHz in the freq bench and for 24 kHz in the other two.
