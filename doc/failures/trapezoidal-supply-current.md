# Trapezoidal integration corrupted supply currents

In the bias benches, once the time step grew, the supply currents drifted or rang while every node voltage held still, and t_settle read about 3 us at slow_cold although the bias had settled.

Fix: both bias benches use `.option method=gear`. Note that currents of sources are not trustworthy under trapezoidal integration with long steps.
