# Crossed corners

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. We ran each block's shortest bench once at the crossings that the specification's ranges also allow, from a configuration of our own (benches/crossed.toml, `make crossed`), which CI does not run. The rows are the same as at the locked corners.

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| slow_hot_low | ss | 1.62 V | 85 C | high, high |
| fast_hot_low | ff | 1.62 V | 85 C | low, low |
| fast_cold_high | ff | 1.98 V | -40 C | low, low |
| res_high_cap_low | tt | 1.8 V | 27 C | high, low |
| res_low_cap_high | tt | 1.8 V | 27 C | low, high |

## Results

The figures come from `signoff sim benches/crossed.toml BENCH` on the schematics of f5a603e, outside CI: bias_startup, vtc_linearity, vtc_line, pd_window and dtc_tdc in one run, ed_range, ed_steps, ed_capture and loop_path in another. The excess delay is the one with the latches' keepers cut while open and the fine bits taken at the end of the coarse ramp.

| Row or figure | Limit | slow_hot_low | fast_hot_low | fast_cold_high | res_high_cap_low | res_low_cap_high |
|---|---|---|---|---|---|---|
| bias_startup | at most 500 ns | 457 ns | 363 ns | 264 ns | 347 ns | 293 ns |
| vtc_linearity | at most 3 ps | 0.95 ps | 1.18 ps | 0.65 ps | 0.88 ps | 1.13 ps |
| vtc_headroom | at least 0 mV | 278 mV | 359 mV | 575 mV | 465 mV | 369 mV |
| ramp slope S | | 0.083 V/ns | 0.151 V/ns | 0.118 V/ns | 0.093 V/ns | 0.119 V/ns |
| unit delay (vtc_line) | | 376 ps | 271 ps | 183 ps | 256 ps | 260 ps |
| full_scale_ratio | 0.95 to 1.05 | 1.39 (unmet) | 1.82 (unmet) | 0.79 (unmet) | 0.96 | 1.24 (unmet) |
| vtc_line_kick | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| pd_window, wrong outcomes | 0 | 2 (unmet) | 0 | 0 | 0 | 0 |
| pd_extra, wrong outcomes | 0 | 0 | 0 | 0 | 0 | 0 |
| dtc_clamps, wrong outcomes | 0 | 0 | 0 | 0 | 0 | 0 |
| unit delay (dtc_tdc) | | 379 ps | 274 ps | 185 ps | 259 ps | 262 ps |
| line and sampler current | | 417 uA | 474 uA | 562 uA | 459 uA | 529 uA |
| ed_min | at most 7 ns | 1.92 ns | 1.32 ns | 1.15 ns | 1.54 ns | 1.30 ns |
| ed_max | at least 21 ns | 49.6 ns | 26.6 ns | 35.8 ns | 40.0 ns | 37.1 ns |
| ed_headroom (loop_path) | at least 1 ns | 5.13 ns | 10.53 ns | 10.29 ns | 7.50 ns | 9.49 ns |
| f path at full scale (loop_path) | | 12.89 ns | 8.11 ns | 8.54 ns | 10.93 ns | 9.18 ns |
| fine step (ed_range) | | 69.9 ps | 31.5 ps | 42.9 ps | 48.0 ps | 53.1 ps |
| unit delay over the fine step | 5 in the logic | 5.43 | 8.68 | 4.32 | 5.39 | 4.94 |
| fine MSB step, fine 127 to 128 | 1 step | 1.41 | 1.46 | 1.46 | 1.64 | 1.51 |
| ed_fine_carry, smallest step at a carry of the fine code (ed_steps) | at least 0 steps | 0.44 | 0.66 | 0.77 | 0.81 | 0.37 |
| ed_code_capture, largest error of a code change shortly before r (ed_capture) | at most 0.5 steps | 0.09 | 0.42 | 0.12 | 0.20 | 0.08 |

## What failed

- full_scale_ratio misses at four of the five crossings, from 0.79 to 1.82. The crossings separate what the locked corners move together. The bias cell's current rises with temperature, so the ramp slope at ff, 1.62 V, 85 C is 0.151 V/ns, while the line's unit, whose delay is set by its input devices rather than by C x vdda / I, stays at 271 ps. At ff, 1.98 V, -40 C the current is low and the unit fast, and the ratio falls to 0.79. This is the same fault as the locked row full_scale_ratio (design review F1), listed in signoff/pending with the unit's MIM fraction.
- pd_window has the same two wrong outcomes at ss, 1.62 V, 85 C as at slow_cold: the lead/lag window is made of gate delays and spreads past 150 ps on slow devices at low supply. It is listed in signoff/pending.
- The unit delay over the fine step, which the feed-forward takes as 5, spreads from 4.32 to 8.68 over the crossings, wider than the 3.45 to 6.93 of the locked corners. The fine ramp's current follows the bias cell and its loads do not follow the unit, as at the locked corners (signoff/pending, fine_step). The ratio uses the unit delay of dtc_tdc at each crossing.
- Every carry of the fine code steps the delay forward at every crossing (ed_fine_carry, 0.37 steps at the least, at res low, cap high), and every code change shortly before r is captured by both chains (ed_code_capture, 0.42 steps at the most, at ff, 1.62 V, 85 C).
- ed_min, ed_max and ed_headroom hold at every crossing. The longest loop at full scale is at ss, 1.62 V, 85 C, with 5.13 ns to spare, more than at slow_cold.
- Every other row holds at every crossing, including the bias start-up over every local bias net and the VTC's linearity and headroom.
