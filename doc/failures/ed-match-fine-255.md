# f minus r grows with the width at fine 255

The full ed_match sweep at typical on the swapped chains (signoff sim outside CI) read rf_spread_ps 37.1. The cases at fine 0, 127 and 128 stay within -2.6 to +0.6 ps at every width. At fine 255 the average of the two assignments is 0.2, 34.7, 20.1 and 6.4 ps at widths 0, 6, 12 and 17 LSB, and the two assignments differ by up to 17.6 ps.

The first ten passes that read 1.67 ps before did not reach fine 255. The error peaks at a width of 6 LSB (1.5 ns) and falls at wider pulses, so it depends on where the other chain's edges land on the long fine ramp, not on the width itself. The fine ramp at code 255 is the slowest node in the block, so a small disturbance at its trip point shows as a large delay error.

A trip point near an nfet threshold made it worse (85 to 113 ps), and a trip stage that trips higher made it better (21.9 ps), as the note on the fine step over corners records. Separate load biases for the two chains did not help, so the shared bias nets are not the path.

Not done yet: locating the coupling node by node on a two-pass run at fine 255 and width 6 LSB, as was done for the width dependence before.
