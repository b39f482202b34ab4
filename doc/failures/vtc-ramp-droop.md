# VTC ramp source near triode at fast_hot

At fast_hot the ramp current drooped about 1% over the span, which bends the transfer.

Fix: a wider reference and a cascode drop raised from 0.3 V to 0.45 V, which leaves 0.3 to 0.5% of droop.
