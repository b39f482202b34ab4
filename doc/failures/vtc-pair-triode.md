# VTC detector pair in triode at low input levels

With NMOS diode loads, the first lvt pair of the threshold detector went into triode at low input levels. Its gate capacitance, which loads the ramp, then varied by 17 to 30 fF along the ramp, the slope changed by about 6%, and the width was 89 ps off a straight line.

Fix: the first stage is now an lvt pair folded into an NMOS cascode, whose fold nodes sit near 0.15 V, so the pair stays saturated down to a 0 V ramp even where the lvt threshold falls to about 0.2 V. Its sinks carry more than the whole tail, so the pair is fully steered at idle. The second stage has equal resistor loads, so its outputs cross a fixed time after the ramp meets the level. The width is now within 1.09, 0.84 and 1.32 ps of a straight line at typical, slow_cold and fast_hot (bench vtc_linearity, each corner).
