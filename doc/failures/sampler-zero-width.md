# Sampler lost f on zero-width pulses

Every acquisition trial failed in the whole circuit. A diagnostic run at typical (2.4 us) showed each injected pulse, whose r and f rise together, leaving the sampler with code 16 and a width of about 22 units: f had been ignored and the over-range clamp released it from the line's end, so every trial returned about 3 ns late and the search settled at coarse code 0. The sampler counted f only when its short edge pulse overlapped the go latch, and go rises a gate delay after r, too late to overlap an f that arrives with r.

Fix: the f latch is set by the f level (a pulse about 2 ns wide) while go is high, which still ignores a late f after an over-range clamp. The bubble rule still holds at every corner (bench sampler_bubble). The fix moved the pair's fixed r/f offset from -5.6 ps to +110 ps at typical and from +169 ps to +354 ps at slow_cold, and one clamp case now fails at slow_cold (bench dtc_tdc at each corner). Both come from the level skipping the edge detector's gate delay; taking the level through a gate that matches that delay is the next step, and dtc_clamps is listed as pending until then.
