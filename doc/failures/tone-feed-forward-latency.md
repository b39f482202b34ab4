# A 1 MHz tone slipped with the code alone fed forward

Seen in the behavioural plant with fine = integral + KP b - 5 d: a -6 dBFS tone at 1 MHz about 8 LSB dropped valid 13 times in 300 cycles at typical and 26 times at slow_cold, with the arrival swinging wider every tone period (1.1, -2.8, 4.0, -8.0 ns at typical). The Tcl recurrence agreed that the case is marginal: over 24 starting offsets and ratios it slipped 8 times at typical and 4 times at slow_cold, and reached 7 ns at fast_hot.

Cause: the code reaches the excess delay two passes after the input that made it, so each pass misses Delta (u[k+1] - u[k-1]), up to 0.28 ns a pass at 1 MHz. The integral, at one step a cycle, follows that only with a growing lag.

Fix: the feed-forward also repeats the code's last change (SLOPE_GAIN = 1), which covers the pass in between. The tone then holds at every corner in the plant (peak 1.1, 2.1 and 0.4 ns) and in every start of the recurrence.
