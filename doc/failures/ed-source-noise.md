# Excess-delay ramp source too noisy

The first ramp source was not degenerated and had a noise factor of about 29 per V^2, 3.6 ps of jitter a 3.6 ns ramp.

Fix: source degeneration in res_high_po, which brings the ramp part to about 3.3 ps for an 18 ns path (bench ed_noise, an estimate from .noise). The total is still 0.051 LSB at fast_hot against 0.035, and this row is open.
