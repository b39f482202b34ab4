# VTC detector pair in triode at low input levels

With NMOS diode loads, the first lvt pair of the threshold detector went into triode at low input levels. Its gate capacitance, which loads the ramp, then varied by 17 to 30 fF along the ramp, the slope changed by about 6%, and the width was 89 ps off a straight line.

Fix so far: a smaller, resistor-loaded pair, which gives 4.5 ps at typical and 1.9 ps at slow_cold. At fast_hot the lvt threshold falls to about 0.2 V, the detector takes 1.9 ns, longer than the time to the first crossing, and the error is 207 ps (bench vtc_linearity at each corner). This is still open.
