# f minus r grew with the pulse width after the chain swap

The first ed_match run on the swapped chains (fine codes 0, 127, 128 and 255 at the corner's coarse code, widths 0, 6, 12 and 17 LSB, each on both assignments) read rf_spread_ps 16.1 at typical and 24.1 at slow_cold, against 10.8 before the swap. f minus r was near 0 ps at width 0 in both assignments and rose with the width to 15 to 29 ps at 17 LSB, so the chain that a pass entered second was slower, whichever chain it was.

We timed two passes at width 12 node by node at typical. The chain entered second was 8 ps slower from its input to go, 2 ps slower in the coarse ramp and 5 ps slower in the fine ramp. One nF on ib_ed, or on each vbn, left this unchanged, so the bias nets were not the path.

Causes and fixes, in the order found:

- The ramp switch sat below the source, so z floated while idle and crept for ns after each pass. The chain entered second had rested longer. The switch now sits above the source and z is pulled to vssa while idle. The two ramps then matched within 0.3 ps, and the shortest delay fell as well.
- Inner nodes of the go and edge-pulse stacks floated between passes. The gates that move on entry now sit next to the output. This did not remove the 7 ps from input to go.
- The chains were steered by AOI22 gates. In the chain entered second the other input was high, which joined an inner node of the unselected stack to the switching node. Transmission gates with an inverter replaced them. The three cases at fine 0 then spread 0.38 ps, with 0.63 ps between the assignments.
