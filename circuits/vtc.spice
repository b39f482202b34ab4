.subckt vtc vdda vssa ib_ramp rst pd_a r_in f_in vin vref r_out f_out

* PMOS BIAS
* Every PMOS mirror device is built from 3 um fingers, so that the ratios hold at every corner.
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 uA reference, wide for a low gate voltage and pin headroom
xrcas vbp ib_ramp vssa sky130_fd_pr__res_high_po w=0.35 l=82 $ cascode gate 0.45 V below vbp, ramp source deep in saturation
xdbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ decoupling, small enough to settle within the bias wait
xdbc ib_ramp vdda sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ decoupling
xriso vbp vbt vssa sky130_fd_pr__res_high_po w=0.35 l=60 $ keeps detector kicks off vbp
xdbt vbt vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ decoupling, behind 60 kohm it settles in 50 ns

* NMOS BIAS
* The cascode gate sits one resistor drop above the sink gate, so the fold nodes follow the sink saturation voltage.
xpn vc vbt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.5 uA, charges the sink gates within the bias wait
xrx vc nb vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ about 0.18 V
xnb nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two fingers of the sinks at 2.5 uA, the ratio of one finger at 1.25 uA
xdbn nb vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ decoupling
xdbv vc vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ decoupling

* POWER-DOWN CLAMPS
* The nets that the halves copy through their resistors follow these, so they need no clamp of their own.
xpd_p pd_n pd_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pd_a inverter, off and quiet in power-down
xpd_n pd_n pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_vbp vbp pd_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, its leakage would load the 5 uA diode while active
xclamp_vbt vbt pd_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_vc vc pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_nb nb pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP BOOST
* Released from the clamps, vbp must fall about 0.7 V on 5 uA and nb rise on 2.5 uA, which took over 1 us
* at slow_cold. While bst is high a sink pulls vbp and the cascode gate down, and bst drops once vbt has
* come close to its final value and xsen1 has charged tm1. While boost is high riso is bypassed and nb
* gets three more copies of xpn and xnb, so that it lands on its final value.
xsen1 sn1 vbt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the diode, 1.25 uA once vbt is final
xss1 tm1 pd_a sn1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the lvt sense out of power-down leakage
xct1 tm1 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclamp_tm1 tm1 pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1p1 bn1 pd_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bst = nor(tm1, pd_a)
xb1p2 bst tm1 bn1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1n1 bst tm1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1n2 bst pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink vbp bst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ crude, several times the reference at every corner
xsinkc ib_ramp bst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ for xdbc, which must fall further than vbp

xsen2 sn2 vbt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xss2 tm2 pd_a sn2 vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct2 tm2 vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ ends the nb boost about 100 ns after vbt arrives
xclamp_tm2 tm2 pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p1 bn2 pd_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ boost = nor(tm2, pd_a)
xb2p2 boost tm2 bn2 vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n1 boost tm2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n2 boost pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi_p boost_n boost vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbi_n boost_n boost vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xbypass vbt boost_n vbp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpnb pnb vbt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ three times xpn
xpns nb boost_n pnb vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbb nbb nb vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=1 nf=6 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times xnb
xnbs nbb boost nb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HALVES
xr vdda vssa vbp ib_ramp vbt nb vc rst r_in vref r_out vtc_half
xf vdda vssa vbp ib_ramp vbt nb vc rst f_in vin f_out vtc_half
.ends vtc

.subckt vtc_half vdda vssa vbp vbpc vbt nbc vc rst start level out

* SINK BIAS
* The half that fires first kicks its own sink gates by a few mV, so each half filters its copy.
xrn nbc nb vssa sky130_fd_pr__res_high_po w=0.35 l=90 $ about 100 kohm
xdbn nb vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ decoupling

* FOLD CASCODE BIAS
* As for nb, each half filters its own copy of vc, so that the r half's fold kicks (0.8 mV at slow_cold)
* stay off the f half's cascode gates.
xrv vc vcl vssa sky130_fd_pr__res_high_po w=0.35 l=90 $ about 100 kohm
xdbv vcl vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ decoupling

* RAMP
xsrc src vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5 units, 25 uA
xcas ramp vbpc src src sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small drain, little junction on the ramp
xcap ramp vssa sky130_fd_pr__cap_mim_m3_1 w=10.79 l=10.79 $ 240 fF, about 245 fF with the node
xsw ramp qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch

* DETECTOR
xdet vdda vssa vbt nb vcl rst ramp level out vtc_detector

* START LATCH
xpo pa out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr pb rst pa vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt, the only pfet here that is off in power-down
xps arm start pb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno arm out vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr arm rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp qb arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqs qb start qn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqa qn arm vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwn qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vtc_half

.subckt vtc_detector vdda vssa vbt nb vc rst ramp level out

* PAIR AND FOLD
* The pair drains into the sources of a folded cascode held near 0.15 V, so the lvt pair stays saturated
* down to a 0 V ramp at every corner, and the pair is fully steered while the ramp is idle.
* Note that the gate of xin1 loads the ramp with a charge that depends on the crossing level, which
* bends the transfer in proportion to the pair width, so the pair is kept small.
xtail cs vbt vdda vdda sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 7.5 uA
xin1 x1 ramp cs cs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate charge on the ramp
xin2 x2 level cs cs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 x1 nb vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=1 nf=9 ad=3.92 as=3.92 pd=27.58 ps=27.58 $ 11 uA, above the whole tail current
xs2 x2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=1 nf=9 ad=3.92 as=3.92 pd=27.58 ps=27.58
xc1 y1 vc x1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 y2 vc x2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 vdda y1 vssa sky130_fd_pr__res_high_po w=0.35 l=45 $ about 50 kohm, gain 4 with a 0.3 ns pole
xl2 vdda y2 vssa sky130_fd_pr__res_high_po w=0.35 l=45

* DECISION
* The loads are linear and symmetric, so y1 and y2 cross a fixed time after the ramp meets the level,
* whatever the gain at that common mode. The stage below only has to turn the crossing into an edge.
* xcs keeps the standard threshold on purpose: it trips 0.7 V below the idle level of s, so a pair that
* is not fully steered at idle (1 LSB at fast_hot) cannot move the edge.
xt3 t3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=1 nf=6 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 7.5 uA
xd1 m y1 t3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 s y2 t3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 m m vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 s m vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs s3 s vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the rail, s only falls to t3
xcl s3 nb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 uA, flows only during the output pulse
xip s4 s3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin s4 s3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* While the bias is still off the decision stage floats high, so rst holds the output low here.
* The rst device sits on the vdda side. At the output its gate-drain overlap carried the other half's
* falling output into rst, which slowed this half's rising edge by 7 ps when the two coincided.
xor op rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, same drive as before
xop out s4 op vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon out s4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonr out rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vtc_detector
