# go did not set at fast_hot with the time step left to the simulator

dtc_tdc at fast_hot with `.tran 100p` (step set by the truncation error, no 5 ps cap) gave code 0 on every pulse: go, the sampler's cycle latch, rose to 0.7 V and fell back. With a 5 ps cap the same deck worked.

Cause: the rise of r_in sets go through a pulse as long as one slow inverter (0.42/0.6). At fast_hot that pulse is about as short as the go latch's own loop, so whether go sets depends on the step the simulator takes: no margin.

Fix: the pulse's inverter is 1.5 um long, so the pulse outlasts the latch loop at fast_hot and still ends long before the cycle's end resets go (3 ns at the fastest). The unused f edge detector went with it; f is taken by level, and one inverter stays on f_in so that r_in and f_in see the same load. With the fix, go sets with the simulator's own step at all three corners.
