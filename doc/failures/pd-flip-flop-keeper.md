# Phase-detector flip-flop keepers fought slow clock taps

A weak-inverter keeper at L = 1 fought the slow clock tap at the flip-flop's data input, so the setup time for rising and falling data differed by about 280 ps, and at slow_cold the slave could not flip at all.

Fix: clocked feedback in the master and an L = 4 keeper in the slave.
