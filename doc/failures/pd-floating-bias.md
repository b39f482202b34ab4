# Bias nets of the VTC and excess delay float in power-down

The VTC and the excess delay took pd_a but did nothing with it. With the bias cell off, their local bias nets were held only by leakage: the VTC's sink gate nb sat at 0.28 V and turned the detector sinks partly on, and its decision stage then left s3 about 0.14 V below vdda, so the next inverter conducted. A power-down operating point at fast_hot with each block on its own supply (bench leakage) gave 0.90 uA for the VTC and 0.34 uA for the excess delay.

Fix: pd_a now clamps every bias net it owns. The VTC holds vbp and vbt at vdda and nb and vc at vssa, and the halves' filtered copies follow through their resistors. The excess delay holds ib_ed at vdda and vbn_r and vbn_f at vssa. The pfet clamps and the local pd_a inverter use hvt pfets of 0.42/0.5, whose leakage while active is far below a nanoampere.

The clamps start the nets from the rails instead of their floating values (VTC vbp 1.43 V, nb 0.26 V at slow_cold), so settling after release is slower. In a run of bias, VTC and excess delay from pd release at slow_cold, the last net to come within 2% moved as follows.

| Net | Floating | Clamped |
|---|---|---|
| VTC vbp | 570 ns | 712 ns |
| VTC vbt | 685 ns | 833 ns |
| VTC nb, vc | 870 to 900 ns | 1135 ns |
| excess delay vbn_r, vbn_f | 704 ns | 759 ns |

Both are longer than the 640 ns bias wait. The VTC's pfet net carries about 2.6 pF (the two ramp sources) on 5 uA, so its settling is set by the bias branch, not by the clamp.
