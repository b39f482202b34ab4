# At slow_cold the loop cannot lock at full scale

The loop_path bench opens the loop after the excess delay, sets the excess delay to its shortest code, and times a pulse at u = 16 from f entering the VTC to f leaving the sampler and to f leaving the excess delay, on the second and third passes after reset (so that D = 16 as in the closed loop).

| Corner | f path outside the excess delay | Whole loop, shortest code | Headroom against 20 ns |
|---|---|---|---|
| typical | 10.2 ns | 13.9 ns | 6.09 ns |
| slow_cold | 16.3 ns | 22.1 ns | -2.06 ns |
| fast_hot | 7.07 ns | 9.72 ns | 10.3 ns |

These are `signoff sim` runs of loop_path at each corner on the first circuit's blocks, before the line and bias changes of this round.

Cause: the f path outside the excess delay at slow_cold is longer than the plan's timing table allows (it gives 12.5 ns at u = 16), and the shortest excess delay (5.8 ns at slow_cold) was set from that table. At slow_cold the loop period at full scale is then 22 ns, two ns over the clock period, so inputs near the top of the range cannot lock there.

Fix: not made yet. Either the f path is shortened (the VTC's detectors and the sampler's replica path are the long parts) or the fixed part of the excess delay is cut until the headroom row (at least 1 ns at every corner) holds, while ed_max still covers fast_hot.
