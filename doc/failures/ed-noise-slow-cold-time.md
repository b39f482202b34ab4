# ed_noise did not finish at slow_cold

In the CI run of dc93c28 the ed_noise deck finished at typical (0.047 LSB) and fast_hot (0.091 LSB), but at slow_cold ngspice was still running after the bench's 30-minute limit, so ed_jitter had no slow_cold figure.

Cause: the deck finds the receiving inverter's trip point with a DC sweep from 0.4 V to 1.4 V in 0.5 mV steps (2,001 points). At -40 C every point of that sweep needed dynamic gmin stepping (1,642 gmin searches in the log before the limit), against none or a few at the other corners.

Fix: the sweep takes 5 mV steps (201 points). The interpolated trip point moves by 1 uV at typical (0.880404 V against 0.880406 V), and the figure stays at 0.0468 LSB. At slow_cold the deck now finishes and reads 0.020 LSB, and the two corners together take under 3 minutes (`signoff sim signoff/alnar.toml ed_noise --corner slow_cold,typical -j 2`, outside CI).

With the 0.5 mV sweep still in place and the sleep headers of the excess delay added (commit b439171, see Standard-Vt logic leaks in power-down, Sleep headers), the deck needs no gmin stepping at slow_cold and finished in 9 minutes at 0.0203 LSB (`signoff sim signoff/alnar.toml ed_noise --corner slow_cold -j 1`, outside CI). The run on 6e48169 beside it was again stopped after 30 minutes. Why the idle block's change removes the gmin stepping has not been looked into.
