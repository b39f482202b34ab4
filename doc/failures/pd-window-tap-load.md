# Phase-detector window moved with tap loading

The lead/lag window edges depend strongly on how heavily each clock tap is loaded: moving two gate inputs off c1 shifted lead by 60 ps.

Fix: each window tap is loaded only by its flip-flop. The window is still made of gate delays, which spread 2 to 3 times between slow_cold and fast_hot, so the slow_cold window is wider than 150 ps and pd_window fails there (4 errors); this row is open.
