# Excess-delay bias nets settled in 850 ns, and the input left the bias cascode 0.13 V

bias_startup read 853 ns for vbn_r and vbn_f at slow_cold (716 ns at typical). Each vbn starts from its clamp at vssa and must reach about 1.26 V on 3.35 uA through xcnr (about 1.3 pF). Behind its degeneration string it then settles with a time constant of about 140 ns. The input diode xbp, a standard-Vt pfet, also held ib_ed at 0.41 V at slow_cold, which left the bias cell's cascode 0.125 V against a 0.073 V saturation voltage.

Fix:

- xbp, xbmr and xbmf are lvt pfets of the same size. ib_ed now sits at 0.86 V at slow_cold. An hvt pfet on pd_a in each mirror drain keeps the lvt mirrors from leaking into the clamped vbn in power-down.
- While boost is high, each chain gets three more copies of its mirror (gate switched onto ib_ed) and of its diode (a third of the string), so vbn moves four times faster towards the same value. Before the bias current arrives, a follower from vdda lifts each vbn to a threshold below vdda, which is short of its final value at every corner.
- boost falls once xsen (through an hvt pfet on pd_a) has charged tm, well after ib_ed has come up. boost is squared up by two inverters, because a half-open switch lifted vbn by 0.1 V. A delayed opening of the diode copies pulled vbn down by 17 mV and was removed.

bias_startup reads 473 ns for vbn_r and vbn_f at slow_cold, 263 ns at typical and 238 ns at fast_hot. The leakage bench reads 0.196 uA for the excess delay at fast_hot, as before, and ed_min at slow_cold moves from 6.00 to 6.11 ns.

The 300 ns aimed at for slow_cold is not reached. The bias current itself arrives only 175 ns after release there. During the boost vbn lands 23 mV short, and it steps down by a further 28 mV when the switches open. Both errors then settle with the 140 ns time constant. Cutting xcnr to 8/8 gave 243 ns, but ed_match at typical rose to 13.3 ps, so xcnr is kept. With xcnr kept, ed_match at typical reads 10.8 ps against 8.2 ps before these changes (11.0 ps with standard-Vt mirrors, so the lvt input is not the cause).

## The step at the end of the boost

A run at 0.5 ns steps shows where the 28 mV step came from. At slow_cold boost_n takes about 10 ns to rise, and the copies' drain switches xdsr and xdsf opened on it about 5 ns before boost fell. For those 5 ns the diode copies still drew about 10 uA from each vbn with no mirror copy to feed them, so vbn fell by 42 mV.

Fix:

- xdsr and xdsf switch on boost_d, an inverter on boost (xbd_p, xbd_n). The diode copies and the mirror copies' gates now open on boost, and the drain switches open last. The string taps and the timer are unchanged.

| Check | Corner | Before | After |
|---|---|---|---|
| bias_startup t_ed_vbn_r_ns | slow_cold | 526.72 | 320.95 |
| bias_startup t_ed_vbn_r_ns | typical | 286.68 | 275.42 |
| bias_startup t_ed_vbn_r_ns | fast_hot | 255.33 | 236.09 |
| bias_startup t_settle_ns | slow_cold | 526.72 | 415.71 (line vbn) |
| bias_startup t_settle_ns | typical | 319.32 | 315.42 |
| bias_startup t_settle_ns | fast_hot | 300.91 | 296.09 |
| ed_range ed_min / ed_max, ns | slow_cold | 6.114 / 74.05 | 6.114 / 74.05 |
| ed_range ed_min / ed_max, ns | typical | 3.900 / 40.65 | 3.900 / 40.65 |
| ed_match rf_spread_ps | typical | 10.7907 | 10.7906 |
| leakage leak_excess_ua | fast_hot | 0.19624 | 0.19625 |

At slow_cold vbn now lands about 10 mV short when the boost ends and moves by only 1 to 3 mV when the switches open. The extra 10 pA in power-down is the new inverter's off nfet. Lengthening it to l=2 did not change the figure.

We also tried lengthening the diode copies' string segments, so that the boosted vbn ends high and the step brings it back. The window was narrow at slow_cold: l=57 gave 462 ns, l=60 gave 284 ns and l=64 gave 403 ns, because boosted vbn overshot the 2% band. We dropped it for the switch order.
