# Codes about 11% low across the DC sweep

The agreement runs of the CI run at typical read mean codes 0.4, 2.0, 3.5 (group 1, 1 to 4.5 LSB), 5.2, 6.7, 8.2 (group 2, 6.25 to 9.75 LSB) and 9.7, 11.2, 12.9 (group 3, 11.5 to 15 LSB). The worst errors against the nominal ratiometric transfer are 1.00, 1.55 and 2.09 LSB, so dc_transfer (at most 1 LSB) is met only in group 1.

Cause: a gain error, with a small offset. The codes follow a line of slope 0.89 against the nominal 1.0. The transfer is the ratio of the VTC's LSB (16 LSB = 0.222 x vdda at the ramp slope S) to the line's unit delay, and the unit delay is 279 ps at typical (bench dtc_tdc) against the 250 ps that the plan sets with S = 0.100 V/ns (bench vtc_linearity, met). The 11.6% longer unit gives codes 10.4% low, which is the slope measured. The unit's junction and gate capacitance, which the plan's C_unit did not count, add to its MIM loads.

Fix: not made yet. The unit's MIM loads (cmid 2.8 um and cout 1.5 um a side) are to be cut until dtc_tdc reads 250 ps at typical, which keeps the ratio MIM to MIM plus a fixed share of device capacitance; the corners then need the same check, since that device share does not track the MIM corner. The offset that remains (about -0.5 LSB) is the sum of the pair's r/f offset (120 ps at typical), the excess delay's r/f difference and the phase detector's pass path, and is measured next.
