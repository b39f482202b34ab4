# Early f read code 2 instead of 0

The flip-flops capture about 0.6 ns after the sample decision, so gating an early f on tap 0 was too late and two units were already counted.

Fix: the sample is gated on the relaunch at line_in, two units earlier, and f_out waits for r_out, so an early f leaves at about zero width with code 0.
