# The fine step did not follow the unit delay over corners

The logic feeds the output code forward into the fine code at 5 fine steps an LSB, so the fine step must follow the line's unit delay (260, 350 and 212 ps at typical, slow_cold and fast_hot, bench dtc_tdc). With the fine ramp tripping an inverter near mid-supply, ed_range read a fine step of 58.1 ps at slow_cold and 21.4 ps at fast_hot, or 6.0 and 9.9 unit delays over the fine step.

The fine step is the switched capacitance times the ramp's swing over the ramp current. From slow_cold to fast_hot the ramp current grows about 2.3 times with the bias cell, and the MIM loads shrink about 1.3 times (the kit's cap corner moves both the area capacitance and the width offset dw, which weighs most on the small loads). The swing to the inverter's trip point stayed near 0.9 to 1.0 V. The step therefore fell 2.7 times where the unit delay falls 1.65 times.

We tried the trip stage on a two-instance deck (fine 0 and fine 255 at coarse 0, bias cell per instance) before changing the block:

| Trip stage | Fine step, slow_cold / typical / fast_hot (ps) | Step ratio, slow_cold to fast_hot | ed_min at slow_cold (ns) |
|---|---|---|---|
| inverter, pfet 1, nfet 0.5 (first cut) | 58.1 / - / 21.5 | 2.71 | 1.17 |
| skewed inverter, pfet 0.42, nfet 2 | 65.7 / 38.5 / 27.2 | 2.41 | 1.39 |
| nfet 2 against a pfet copy of the bias diode, w=2 l=1 | 54.3 / - / 31.4 | 1.73 | 5.40 |
| same, pfet w=8 l=1 | 52.7 / - / 29.0 | 1.82 | 3.89 |
| same, pfet w=8 l=1, nfet 0.84 | 49.0 / - / 27.2 | 1.80 | 3.48 |
| same, pfet w=16 l=0.5 (kept) | 50.1 / 35.9 / 26.9 | 1.86 | 2.15 |

The skewed inverter lowers the trip point at every corner alike, because its pfet's overdrive grows with vdda. A single nfet against a current load trips near its own threshold, which is high at slow_cold and low at fast_hot, so the swing grows by about 1.6 times from slow_cold to fast_hot and offsets most of the current and MIM spread. The weaker loads left q2 rising on about 1 uA and added up to 3 ns to the shortest delay at slow_cold, which the loop's headroom cannot spare. The load is switched off by gon between passes, so it draws nothing while idle.

The MIM loads were then scaled by about 1.5 in area, and ed_range (signoff sim outside CI) read the unit delay over the fine step as 4.83, 4.67 and 5.21 at typical, slow_cold and fast_hot, with ed_max 27.7 ns at fast_hot and ed_min 2.19 ns at slow_cold. ed_headroom held at 1.31 ns at slow_cold (bench loop_path, a signoff sim folder outside CI).

ed_match then failed at typical (signoff sim outside CI): rf_spread_ps 107.7, with f minus r near 0 ps at width 0 but -8 to -20 ps at fine 0 to 128 and +4 to +111 ps at fine 255 once the width was 6 LSB or more. A shorter deck (fine 255, widths 0 to 17 LSB, both assignments) gave these spreads:

| Trip stage at the end of the fine ramp | rf_spread_ps at fine 255 |
|---|---|
| nfet 2 wide, load gate on ib_ed | 84.7 |
| same, each chain's load biased from its own vbn, switch on the drain side | 108.4 |
| same, ramp switch 6 wide instead of 2 | 113.2 |
| nfet 0.42 wide, so it trips higher | 21.9 |
| inverter at mid-supply (the first cut's), with the new MIM sizes | 33.9 |

A bias net shared with the other chain is not the path, since the chains' own load biases made it no better. The error grows as the trip point falls. Near an nfet threshold the fine ramp has run its sources close to triode, and its slow end turns small disturbances from the other chain into tens of ps. The inverter at mid-supply has the same width dependence at fine 255, smaller but still 17 times the row's 2 ps. The first ten passes at typical that read 1.67 ps before this work stopped short of fine 255, so this was not seen then.

We returned to the inverter at mid-supply and kept only the new MIM sizes, because the width dependence must be found first and the runs for the rows had to be made on one circuit. The unit delay over the fine step is again off by the first cut's spread over corners. The nfet trip with its load on ib_ed (pfet_01v8_lvt w=16 l=0.5 with a pfet switch on gon, nfet w=2 l=0.15) is the measured way to make the step follow the unit delay. It needs a fine ramp with more headroom below its trip point (less degeneration drop, or a cascoded source), and the cause of the width dependence, before it can be used.

The same deck showed that code 128 sat at only 0.44 to 0.46 of code 255, so the MSB step was 23 to 33 fine steps negative and the fine section was not monotonic. This was already so in the first cut, whose ed_range measured only codes 0 and 255. With b7 raised by a quarter, ed_range (signoff sim outside CI) read the MSB step at +8.7 to +13.2 steps, the lower seven loads now short. They were raised once more from that run, which brought it to -1.6 steps at slow_cold (signoff sim outside CI). ed_range now prints msb_step_lsb with the fine step and the unit delay over the fine step.

On the circuit with these MIM sizes (inverter at mid-supply), ed_range read:

| Corner | Fine step (ps) | Unit delay over fine step | MSB step (fine steps) | ed_min (ns) | ed_max (ns) | Run |
|---|---|---|---|---|---|---|
| typical | 47.9 | 5.42 | +0.30 | 0.75 | 37.3 | CI run of dc93c28 |
| slow_cold | 84.3 | 4.15 | -1.44 | 1.22 | 64.0 | CI run of dc93c28 |
| fast_hot | 32.1 | 6.61 | +1.95 | 0.58 | 25.4 | CI run of dc93c28 |

The ratio is centred on 5 but spreads 4.15 to 6.61, against 5.0 within about 10%.

The fine loads are now binary counts of one MIM square, and the fine ramp runs from vdda at every code (failure note "The fine code stepped the excess delay back at its carries"). The unit delay over the fine step is now 5.00, 3.45 and 6.93 at typical, slow_cold and fast_hot (ed_range in the CI run of 5e7937f): the small square carries more of the cap corner's dw, so the spread over corners is wider than above.
