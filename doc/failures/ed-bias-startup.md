# Excess-delay bias nets settled in 850 ns, and the input left the bias cascode 0.13 V

bias_startup read 853 ns for vbn_r and vbn_f at slow_cold (716 ns at typical). Each vbn starts from its clamp at vssa and must reach about 1.26 V on 3.35 uA through xcnr (about 1.3 pF). Behind its degeneration string it then settles with a time constant of about 140 ns. The input diode xbp, a standard-Vt pfet, also held ib_ed at 0.41 V at slow_cold, which left the bias cell's cascode 0.125 V against a 0.073 V saturation voltage.

Fix:

- xbp, xbmr and xbmf are lvt pfets of the same size. ib_ed now sits at 0.86 V at slow_cold. An hvt pfet on pd_a in each mirror drain keeps the lvt mirrors from leaking into the clamped vbn in power-down.
- While boost is high, each chain gets three more copies of its mirror (gate switched onto ib_ed) and of its diode (a third of the string), so vbn moves four times faster towards the same value. Before the bias current arrives, a follower from vdda lifts each vbn to a threshold below vdda, which is short of its final value at every corner.
- boost falls once xsen (through an hvt pfet on pd_a) has charged tm, well after ib_ed has come up. boost is squared up by two inverters, because a half-open switch lifted vbn by 0.1 V. A delayed opening of the diode copies pulled vbn down by 17 mV and was removed.

bias_startup reads 473 ns for vbn_r and vbn_f at slow_cold, 263 ns at typical and 238 ns at fast_hot. The leakage bench reads 0.196 uA for the excess delay at fast_hot, as before, and ed_min at slow_cold moves from 6.00 to 6.11 ns.

The 300 ns aimed at for slow_cold is not reached. The bias current itself arrives only 175 ns after release there. During the boost vbn lands 23 mV short, and it steps down by a further 28 mV when the switches open. Both errors then settle with the 140 ns time constant. Cutting xcnr to 8/8 gave 243 ns, but ed_match at typical rose to 13.3 ps, so xcnr is kept. With xcnr kept, ed_match at typical reads 10.8 ps against 8.2 ps before these changes (11.0 ps with standard-Vt mirrors, so the lvt input is not the cause).
