# Per-branch bias generators slowed the core's start

The first cut of the isolated branches gave each branch its own cascode-gate generator (a 2.5 uA pfet on vp into a long diode, 130 fF MIM) and its own filtered copy of vn (50 kohm, 250 fF MIM). The core then came out of its start-up at vn = 0.68 V instead of 0.78 V at slow_cold, in weak inversion, where the beta multiplier's loop gain is close to one, and crept the rest of the way over about 400 ns. The old core-only settling figure went from 36, 46 and 34 ns to 528, 898 and 420 ns at typical, slow_cold and fast_hot. Removing the vn filters and then the MIM as well still left 463 ns at slow_cold, while two extra gate loads on vp of the old cell changed nothing (49 ns), so it is the generators switching on with the core, not the added capacitance on vp.

Fix: one cascode-gate generator at the full unit current, as in the first cell, and each branch takes that gate through its own 50 kohm resistor onto its own 130 fF MIM. The sink gates stay on vn, which a pin reaches only through the cascode and a gate overlap. The branch currents now settle within 2% in 108, 174 and 74 ns at typical, slow_cold and fast_hot.
