# Trials arriving just before the judging edge passed as on time

Seen in the behavioural plant (tests/rtl) at the slow_cold scaling, wakes at 8 and 15 LSB: the search ended on coarse 1, fine 130 instead of coarse 0, fine 53, the loop ran at 1.5 periods with lead and lag alternating, and every restart found the same code, so valid never rose within 10 us.

Cause: done toggles (u - 2) Delta minus the sampler's gates before the returning f edge, while lag follows that edge by about 0.4 ns (0.67 ns at slow_cold). A trial whose f edge came up to that much before the judging falling edge had toggled done and shown no lag yet, so it was kept. The search is binary, so one such trial moved it to the wrong boundary.

Fix: a trial is also late when the sampler has written no code (therm1 low) and lead is not set. The code is written about 3 ns after the f edge, so an on-time return has written it by the judging edge. Below 1 LSB no code is ever written, and the search then ends on the early side of the window, which tracking removes. All wakes at 1, 8 and 15 LSB now find the code on the first search at the three scalings.
