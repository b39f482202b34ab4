# Shortest excess delay still 3.4 ns at slow_cold with two ramps a chain

With the chain cut from five ramps to two (all coarse loads on the first, all fine loads on the second), ed_range read min_ns 3.36 ns at slow_cold, 2.19 ns at typical and 1.60 ns at fast_hot. The loop_path headroom at slow_cold needs about 2.7 ns.

A single instance at slow_cold, timed node by node, gave 0.44 ns from the input edge to go, 1.32 ns for the coarse ramp, 1.16 ns for the fine ramp and 0.37 ns from the fine ramp's inverter to r_out. With every switched load removed the ramps still took 1.0 and 0.97 ns, so the loads were not the cause.

Cause: each ramp's inverter was l=0.5, chosen to limit crowbar on a slow ramp. Its gate loads the ramp node and its output follows the ramp slowly.

Fix: the ramp inverter is l=0.15 with the same widths. The single instance then gave 2.37 ns at slow_cold. At coarse 5 and fine 64, 50 MHz and typical, the block's supply current fell from 111.6 to 103.7 uA, because the short inverter's crowbar costs less than the gate charge it saves.

With the ramp switch moved above the source (see the note on f minus r and the pulse width) the input to go and the ramps got shorter again.
