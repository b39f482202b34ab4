# f minus r grows with the width at fine 255

The full ed_match sweep at typical on the swapped chains (signoff sim outside CI) read rf_spread_ps 37.1. The cases at fine 0, 127 and 128 stay within -2.6 to +0.6 ps at every width. At fine 255 the average of the two assignments is 0.2, 34.7, 20.1 and 6.4 ps at widths 0, 6, 12 and 17 LSB, and the two assignments differ by up to 17.6 ps.

The first ten passes that read 1.67 ps before did not reach fine 255. The error peaks at a width of 6 LSB (1.5 ns) and falls at wider pulses, so it depends on where the other chain's edges land on the long fine ramp, not on the width itself. The fine ramp at code 255 is the slowest node in the block, so a small disturbance at its trip point shows as a large delay error.

A trip point near an nfet threshold made it worse (85 to 113 ps), and a trip stage that trips higher made it better (21.9 ps), as the note on the fine step over corners records. Separate load biases for the two chains did not help, so the shared bias nets are not the path.

The coupling was not located node by node; the cause below was found by lengthening the rest instead.

## Cause

The fine ramp's recharge. ed_match leaves a chain 4 ns plus the width to recharge its fine ramp at fine 255 and typical, and the chain that carried f in one pass has rested the width less when it carries r in the next, so its ramp starts lower and r comes early. On the circuit of c34f256 (fine ramp from vdda, 2 um precharge), a copy of the deck with 20 ns more between passes read 0.86 ps at typical and 2.1 ps at slow_cold, and a wider precharge pfet in the fine stage removes most of it (failure note "The fine code stepped the excess delay back at its carries", section on the recharge).
