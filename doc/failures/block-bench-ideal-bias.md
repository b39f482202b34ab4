# Block benches hid the bias cell's corner spread

The VTC and excess-delay benches fed an ideal 5 uA at every corner. The beta multiplier gives 5.09 uA at typical but 3.35 uA at slow_cold and 7.30 uA at fast_hot, so every ramp in those blocks runs 1.5 times slower at slow_cold than the benches showed. Two benches then lost edges at slow_cold: vtc_linearity's second f output at 15 LSB came after its 36 ns record had ended, and ed_range's longest delay (70 ns) came after its 62 ns record, while its 50 MHz instance at coarse 3 passed the 20 ns period.

Fix: vtc_linearity, ed_range, ed_match and ed_noise take their current from a bias cell of their own. vtc_linearity records 45 ns, and ed_range records 90 ns with its 50 MHz instance at coarse 1.

Note that the VTC's nonlinearity grows with its ramp time: at slow_cold it is 7.60 ps on the bias cell's current against 2.50 ps on the ideal source, so the vtc_linearity row is unmet there until the VTC is reworked for the real current.
