# array_inl took 14 minutes a seed

The first array_inl deck used `.tran 5p 350n`, which caps the time step at 5 ps over 350 ns, about 70,000 points of a 670-device circuit, so a seed took about 14 minutes and half of a ten-seed run hit signoff's 30-minute limit on a loaded machine. Thirty such runs would not fit in CI.

Fix: `.tran 20p 350n`; the delays are read from interpolated crossings of 100 ps edges, and the step is still set by the truncation error on every edge.
