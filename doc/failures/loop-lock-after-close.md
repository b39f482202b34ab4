# Lock lost after close at slow_cold and fast_hot

With the feed-forward logic and the swapped excess-delay chains in the whole circuit, the wake-up bench at typical reached valid 1.78 us after release and held it, with the settled code at 7.31 for an 8 LSB input. At slow_cold and fast_hot valid rose at the same time and dropped again after about 0.2 and 0.6 us, and the bench's measurement then failed with "valid never rises to stay" (`signoff sim signoff/alnar.toml wakeup --corner slow_cold,fast_hot` on the first cut of the new excess delay, before its fine loads were resized).

The f arrival at the phase detector, read from the bench's edges record, shows why at fast_hot: it starts within 0.2 ns of the clock edge at close, drifts early by about 0.4 ns a cycle to -3.9 ns within 15 cycles, stays there for about 10 cycles while the integral catches up one fine step a cycle, and then swings between -1.9 and +2.6 ns before the monitor restarts. At slow_cold it reaches -9.9 ns before the restart.

Two causes add up. The searched code is not the closed loop's, because the injected trial pulse has zero width and leaves the sampler on its early-f path (design review F10), which is a different path from a real pulse's replica path. And the fine step was 21 ps at fast_hot on that cut, against the 42 ps that five steps an LSB assume, so the integral recovered a 19-step frequency error at half the planned rate.

Open. The fine loads have since been resized (the unit delay over the fine step is now 5.42, 4.15 and 6.61 at the three corners), and the trial's f path still has to be made the closed loop's.
