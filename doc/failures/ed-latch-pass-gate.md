# Excess-delay code latch wrote a weak one

The code latches first used an NMOS-only pass gate, which wrote a 1 only up to vdda minus a threshold (0.83 V), and the operating point sat at the latch's metastable point.

Fix: a transmission gate and a long (L = 4) keeper.
