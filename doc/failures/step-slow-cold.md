# A 1 to 15 LSB step slips at slow_cold

Seen in the behavioural plant at the slow_cold scaling: steps 1 to 15 to 1 LSB, 2 us each, gave two restarts and 33 slipped passes in 250 cycles. The Tcl recurrence slips on the first step too, with or without the slope term.

Cause: the first two passes after a step carry the new input through the VTC before any code of it is known, which is 2 x 14 x 0.426 ns = 11.9 ns at slow_cold, more than half a period. No gain in the logic can act before then.

Open. In the recurrence, steps of up to 11 LSB hold at slow_cold (peak 8.6 ns) and 12 LSB comes within 0.04 ns of a slip. A larger step needs a shorter decision-to-code path, so that the feed-forward acts one pass late instead of two.
