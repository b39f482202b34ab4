# VTC transfer bent by 10 ps at slow_cold

On the bias cell's current, vtc_linearity read 9.9 ps at slow_cold (0.53 ps at typical). The error was one point, the input near 10 LSB, which lay 10 ps below the line while its neighbours stayed within 4 ps. That f output rose at the moment the r output of the same converter fell. With r started 9 ns later, the point moved back onto the line.

Cause: the output pull-up was xop (gate s4) from vdda, then xor (gate rst) to the output. The falling r output coupled into rst through the gate-drain overlap of its 4 um xor, and the f half's rising edge slowed while rst was lifted. The f detector's nodes differed by under 0.1 mV between the two runs, so the ramp, pair and bias were not involved. The slow ramp at slow_cold (0.057 V/ns on 3.35 uA) is what brings the two edges together inside the span.

Fix: xor now sits on the vdda side and xop drives the output, so out no longer faces the rst gate. After the change vtc_linearity reads 1.22, 1.05 and 1.14 ps at slow_cold, typical and fast_hot, and vtc_headroom is unchanged (199, 426 and 610 mV).

Each half now also filters its own copy of vc (100 kohm and 200 fF, as for nb). The 0.8 mV kick of the r half on vc was the first suspect. The filter did not move the point, but it keeps those kicks off the f half's cascode gates.
