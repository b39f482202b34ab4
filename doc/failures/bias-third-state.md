# Bias settled in a third state at slow_cold

The first beta multiplier used regular pfet_01v8 mirror devices. At ss and -40 C their long-channel threshold needs more than 1.1 V of gate drive, and at 1.62 V the loop found a stable state between off and on, so the bias never reached its current.

Fix: the mirror PMOS devices are pfet_01v8_lvt. bias_startup then settles in 46 ns at slow_cold (`signoff sim signoff/alnar.toml bias_startup --corner slow_cold`).
