# bias_startup could not see the blocks' bias nets

The bench loaded the bias cell with three lvt diodes and judged the line branch current alone, so it read 36 to 46 ns while the line's vbp was still 0.2 V off at the end of the bias wait at slow_cold.

Fix: the bias cell now drives the real vtc, delay_array and excess_delay, power-down is released twice (the second time after 500 ns asleep), and every local bias net is judged on its gate-source voltage against 2% of its final value. A net whose two releases end more than 2% apart, or that never comes up, reads 1e6 ns. With the blocks as they are, the branch currents settle in 74 to 174 ns, but the blocks' own nets take 341 ns (line vbn, fast_hot) to over 1.2 us (line vbp at every corner, VTC nb and vc at slow_cold), so the row is unmet until those blocks settle faster.
