# VTC outputs stuck high after power-down

In the first whole-circuit run the VTC's r and f outputs rose at power-up and stayed high, so the phase detector's select latch, which opens only while clk, r_in and f_in are low, never followed acq, and a pulse was injected on every clock edge. A run of the bias and the VTC alone (typical, the top's power-up sequence) showed why: while the VTC's own sink bias is off, its decision stage floats high, nothing in the output path listens to rst, and the VTC's bias nets took more than 700 ns after the bias started to come up, because 0.8 pF decoupling capacitors were charged by 1.25 to 5 uA.

Fix: the last output stage is a NOR with rst, and the start-up-critical decoupling was reduced while the sink diode and its feed were doubled together, so the mirror ratios are unchanged. The VTC's bias now settles about 610 ns after the bias starts at typical, inside the 640 ns bias wait, and the width is within 0.77, 2.50 and 1.34 ps of a straight line at typical, slow_cold and fast_hot (bench vtc_linearity). A first attempt that doubled only the feed doubled every sink current (178 uA) and raised the slow_cold error to 7.8 ps.
