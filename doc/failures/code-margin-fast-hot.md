# Excess-delay code settles less than 1 ns before r enters at fast_hot

Seen in a copy of the loop_path deck (u = 16, fast_hot): done to r leaving the sampler is 1.02 ns (1.18 ns with code 16 held), 1.37 ns at typical. The code is driven on the toggle of done and reaches the excess delay through the bridges and a kit buffer about 0.2 ns later, so its setup before r's chain takes it is about 0.85 ns, or 0.71 ns at the plan's x0.61 scaling. The plant test's margin case at fast_hot (0.84 ns) is a listed miss.

Cause: done toggles at the start of the TDC phase and only the relaunch (two slow inverters, the clear and two front units) separates it from r_out.

Open. It needs a later capture in the excess delay or a done that toggles earlier in the sampler; the logic has no later edge of the same pass to use.
