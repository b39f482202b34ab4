# Sample pulse never fired

The gate that makes the sample pulse was too weak and its output only reached 1.1 V, so the flip-flops never sampled.

Fix: a stronger gate and a longer pulse.
