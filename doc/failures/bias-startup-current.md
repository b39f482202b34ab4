# Start-up circuit drew current after start-up

The first start-up had an always-on weak pull-up, which drew 0.7 to 1.7 uA over the corners after the bias had started, a large share of the 2 uA power-down limit and of the bias budget.

Fix: the pull-up is stacked with a PMOS gated by vn, which turns it off once the bias runs. The leftover is 64 pA to 0.25 uA, and settling at slow_cold improved from 210 ns to 46 ns (bench bias_startup).
