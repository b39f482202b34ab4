# Line bias floated in power-down

In power-down the line's vbn floated and self-biased its starvers through leakage. With pd_a and rst high and the bias cell off, the line alone drew 2.94 uA from vdda at fast_hot, with vbn at 0.38 V.

Fix: pd_a clamps vbn and the nfet feed of vbp to vssa, and through a long local inverter (hvt pfet and nfet of 0.42/1) clamps vbp and ib_line to vdda, so that both branch mirrors are off. The same deck then reads 0.42 uA, with vbn at 0.1 mV and vbp at vdda.
