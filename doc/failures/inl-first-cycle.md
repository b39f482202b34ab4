# array_inl measured code 0 on the mux's first evaluation

array_inl measured code 0 in the first cycle after the operating point. At typical without mismatch the mux delay (tap to mux output) fell by about 4.5 ps a code, the trend that the endpoint fit removes, except at code 0, which was 21 ps above the trend; that one step alone gave an endpoint INL of 0.09 LSB with no mismatch at all (`signoff sim` of a copy of the deck that also printed each tap's arrival).

Cause: the bench, not the line. The dynamic mux's internal stack nodes start from the operating point, and its first discharge is slower than every later one. A copy with a warm-up cycle at code 0 before the measured cycles gave code 0 a mux delay on the trend (952 ps from launch against 976 ps), with every other code within 0.3 ps of the first deck.

Fix: the deck runs a warm-up cycle at code 0 and measures codes 0 to 16 in the 17 cycles after it. In use the mux evaluates every cycle, so the measured transfer is the one the loop sees.
