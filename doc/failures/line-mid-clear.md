# Mid-cycle clear too short

A 250 ps clear between the DTC and TDC phases left the line nodes half discharged, so the relaunched edge ran at 160 to 230 ps a unit and the codes came out 2 to 3 high.

Fix: about 0.6 ns of clear, timed by two slow inverters.
