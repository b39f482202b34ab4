# array_inl took 14 minutes a seed

The first array_inl deck used `.tran 5p 350n`, which caps the time step at 5 ps over 350 ns, about 70,000 points of a 670-device circuit, so a seed took about 14 minutes and half of a ten-seed run hit signoff's 30-minute limit on a loaded machine. Thirty such runs would not fit in CI.

Fix: `.tran 20p 350n`; the delays are read from interpolated crossings of 100 ps edges, and the step is still set by the truncation error on every edge.

Letting the step float (`.tran 20p 370n 0 0.5n`) was tried as well, to cut the idle time between codes. On seeds 1 and 2 at typical it moved the endpoint INL from 0.055 to 0.081 LSB and from 0.093 to 0.053 LSB, with delays off by up to 17 ps, so it is not used. Halving the cap to 10 ps moved the same two seeds by 0.001 and 0.002 LSB, so the 20 ps cap is converged to well inside the row's margin (runs of `signoff sim` on copies of the deck, KLU in all three).
