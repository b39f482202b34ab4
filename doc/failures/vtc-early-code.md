# VTC gave code 1 early at fast_hot

With an lvt common-source stage after the detector, the trip point sat close to the idle level. At fast_hot the small pair is not fully steered at 1 LSB, and code 1 came out 5 ps early.

Fix: the stage uses a standard-threshold device, which trips 0.7 V lower.
