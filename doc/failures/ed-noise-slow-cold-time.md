# ed_noise did not finish at slow_cold

In the CI run of dc93c28 the ed_noise deck finished at typical (0.047 LSB) and fast_hot (0.091 LSB), but at slow_cold ngspice was still running after the bench's 30-minute limit, so ed_jitter has no slow_cold figure. The deck's DC sweep that finds each ramp's trip point went back to 0.5 mV steps in the last revision of the deck, and its log at slow_cold shows repeated dynamic gmin stepping, so the time most likely goes into that sweep's operating points at -40 C. This has not been confirmed by a timed run.

Open. The next step is to time the sweep alone at slow_cold and coarsen it around the trip point, or give it a start point from the typical trip voltage.

With the sleep headers of the excess delay (commit b439171, see Standard-Vt logic leaks in power-down, Sleep headers) the same deck needs no gmin stepping at slow_cold and finished in 9 minutes at 0.0203 LSB (`signoff sim signoff/alnar.toml ed_noise --corner slow_cold -j 1`, outside CI). The run on 6e48169 beside it was again stopped after 30 minutes. Why the idle block's change removes the gmin stepping has not been looked into.
