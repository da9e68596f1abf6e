# 16 nA runs too short at slow_cold

The freq bench at slow_cold stopped in its post script with "clk has 5 rising edges and 6 are needed".
At 25 kHz a 220 us run holds only five edges, and the post needs four whole periods and the one
before them.

Fix: the 16 nA run of the freq bench is 320 us long, and the supply and temp runs 260 us, enough for
the lower limit of 20 kHz in the freq bench and for 24 kHz in the other two.

Later the freq bench measures its frequencies and the period repeat over the last 8 periods, so its
runs are 540 us at 16 nA and 66 us at 160 nA: 12 whole periods at slow_cold, 4 for start-up and the 8
that are measured.

With the blocks drawn, the 160 nA period at slow_cold grew to 5.8 us, and the comparator block
bench's 16 us run at 160 nA no longer held its third trip, so its measure end160 found nothing. That
run is now 20 us long.

The same lower frequency left the edges bench at slow_cold one period short of its 16 at 48 nA, and
the start-up bench's late-current run one whole period short. The edges bench runs 460 us at 48 nA
and 240 us at 160 nA, and the late-current run 420 us.
