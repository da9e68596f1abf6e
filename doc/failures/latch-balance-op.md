# Operating point at the balance of the comparator latch

With the latch comparator, the supply bench at tt gave no clk edge in its 1.98 V run, while its 1.62 V
and 1.80 V runs and the freq bench at fast_hot (also 1.98 V) ran normally.

Cause: the operating point settled at the latch's balance point, with state, trip, hold, the
comparator's idle and x all between 0.69 and 0.91 V. The pull-down pulse then shared icmp with XMN1 and
held x there, the one-shot held clk and rst near 1.75 V, and a transient without noise never leaves such
a point. The benches had set only vc and rst with `.ic`.

Fix: every bench of the running oscillator sets vc to 0 V and trip to the supply with `.ic`, the start
that the recover bench already showed to lead into normal periods at all three corners. The one-shot
answers trip's level, so rst rises at once and the comparator clears from a rail. A power-up from 0 V
(the startup bench) never reaches the balance point.
