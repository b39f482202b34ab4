# The logic counted two falling edges a clock period

The first whole-circuit run left the bias wait after 16 periods instead of 32, and every trial ran at the wrong phase. A trace of the logic's inputs showed the clock going 1, X, 0 on every falling edge: the adc_bridge outputs X while its input lies between in_low and in_high, and the simulator placed time points inside that band. In Verilog both 1 to X and X to 0 are falling edges.

Fix: the input bridge in circuits/alnar.spice has one threshold (in_low = in_high = vddd/2), so it never outputs X. A logic-only run under d_cosim does not show the fault, because its time points skip the band, so the trace was taken in the whole circuit (500 ns at typical).
