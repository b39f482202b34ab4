# VTC bias nets took over 1 us to settle after release

With the power-down clamps in, bias_startup read 813 ns for vbp and 1224 ns for nb and vc at slow_cold (536 to 759 ns at typical). From its clamp at vdda, vbp must fall about 0.77 V on the 3.35 uA that the bias cell gives at slow_cold, and it carries the two ramp sources (about 2.6 pF), vbt behind riso and xdbc on the cascode gate. nb can only start once vbt is there, and it then rises on the 1.7 uA of xpn.

Fix: a start-up boost, with nothing added to the static current.

- While bst is high, xsink (0.5/2) pulls vbp down with 36 to 88 uA and xsinkc pulls the cascode gate ib_ramp down with it. bst falls once xsen1, one finger of the diode on vbt, has charged tm1, so the boost ends near the final value at every corner.
- A first version without xsinkc left xdbc behind. Its charge then flowed back through xrcas and held vbp 16 mV high for another 300 ns.
- While boost is high, riso is bypassed, and nb gets three more copies of xpn and xnb (xpnb, xnbb). The copies are ratioed, so nb lands on its final value. boost ends about 100 ns later than bst, through xsen2 and tm2.
- Every node of the boost is held by pd_a in power-down, and the gates use hvt pfets.

| Corner | vbp | vbt | nb | vc |
|---|---|---|---|---|
| slow_cold | 176 ns | 182 ns | 281 ns | 281 ns |
| typical | 122 ns | 134 ns | 202 ns | 243 ns |
| fast_hot | 129 ns | 198 ns | 198 ns | 298 ns |

The filtered copies of nb in the halves follow within about 310 ns at slow_cold. Each lvt sense reaches tm through an hvt pfet on pd_a, and the leakage bench reads 0.133 uA for the VTC at fast_hot, as before.
