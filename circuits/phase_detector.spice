.subckt phase_detector vdda vssa rst clk acq r_in f_in r_out f_out lead lag extra

* CLOCK GATE
* rst stops the clock at the first gate, so nothing on vdda toggles in power-down
xg1 g1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2 cgn rst g1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3 cgn clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4 cgn rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg5 vdda vssa rst rst_n phase_detector_inv_hvt

* CLOCK TAPS
* A stage whose pfet is off in power-down has an hvt pfet, unless that pfet times a decision: c1, c3
* and c5 rise on the clock edge and set the window, and e2, e4, e6 and ck rise on the f edge.
xc1 vdda vssa cgn c1 phase_detector_inv
xc2 vdda vssa c1 c2 phase_detector_inv_hvt
xc3 vdda vssa c2 c3 phase_detector_inv
xc4 vdda vssa c3 c4 phase_detector_inv_hvt
xc5 vdda vssa c4 c5 phase_detector_inv
xc6 vdda vssa c5 c6 phase_detector_inv_hvt
xl1 vdda vssa c6 l1 phase_detector_slow
xl2 vdda vssa l1 l2 phase_detector_slow
xl3 vdda vssa l2 l3 phase_detector_slow
xl4 vdda vssa l3 l4 phase_detector_inv_hvt

* INJECTED PULSE AND CLOCK FALL
* inj is high for about 1 ns after the clock rises; fall is high for about 1 ns after it falls
xi1 vdda vssa cgn l3 inj phase_detector_nor
xi2 vdda vssa c3 l4 fall phase_detector_nor

* INPUT TAPS
* f_in feeds the detector through one inverter; r_in carries an equal dummy so the two inputs load alike
xe1 vdda vssa f_in e1 phase_detector_inv
xr0 vdda vssa r_in rn phase_detector_inv
xe2 vdda vssa e1 e2 phase_detector_inv
xe3 vdda vssa e2 e3 phase_detector_inv
xe4 vdda vssa e3 e4 phase_detector_inv
xe5 vdda vssa e4 e5 phase_detector_inv
xe6 vdda vssa e5 e6 phase_detector_inv
xf0 vdda vssa e6 ckb phase_detector_inv
xf1 vdda vssa ckb ck phase_detector_inv
xf2 vdda vssa ck fdn phase_detector_small
xf3 vdda vssa fdn fd phase_detector_small

* LEAD AND LAG
* Both flip-flops sample rising clock taps on the f edge, lag a late tap and
* lead an early one, so the window is the tap spacing and both decisions see
* the same data edge. The lead flip-flop is set by rst and its output inverted.
xlag vdda vssa c5 ck ckb rst_n lag lag_n phase_detector_ff
xlead vdda vssa c1 ck ckb rst early early_n phase_detector_ffs
xlo vdda vssa early lead phase_detector_inv_hvt

* EXTRA EDGE
* armed is set by an f edge and cleared by a falling clock edge; an f edge that finds it set raises extra until rst
xa1 an fd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2 armed_n armed an vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3 armed_n fd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa4 armed_n armed vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa5 bn1 armed_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xa6 bn2 fall bn1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xa7 armed rst bn2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xa8 armed armed_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa9 armed fall vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa10 armed rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xx1 vdda vssa armed_n extra_n dx phase_detector_nand
xx2 vdda vssa dx ck ckb rst_n extra extra_n phase_detector_ff

* SELECT
* acq passes into sel only while clk, r_in and f_in are all low
xs1 s1 c3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs2 s2 r_in s1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs3 open f_in s2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs4 open c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 open r_in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 open f_in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 vdda vssa open open_n phase_detector_inv
xs8 sm open acq vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 sm open_n acq vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs10 vdda vssa sm sel_n phase_detector_inv
xs11 vdda vssa sel_n sm phase_detector_weak
xs12 vdda vssa sel_n sel phase_detector_inv_hvt
xs13 vdda vssa sel rst pass phase_detector_nor

* MUX
* Both outputs take the injected pulse from one node b, so they rise together in acquisition
xm1 vdda vssa r_in pass ar phase_detector_nand
xm2 vdda vssa f_in pass af phase_detector_nand
xm3 vdda vssa inj sel b phase_detector_nand
xm4 vdda vssa ar b r_out phase_detector_nand
xm5 vdda vssa af b f_out phase_detector_nand
.ends phase_detector


.subckt phase_detector_inv vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_inv

.subckt phase_detector_inv_hvt vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_inv_hvt

.subckt phase_detector_fast vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_detector_fast

.subckt phase_detector_small vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_small

.subckt phase_detector_slow vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_slow

.subckt phase_detector_weak vdda vssa a y
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_weak

.subckt phase_detector_nand vdda vssa a b y
xpa y a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a m vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_detector_nand

.subckt phase_detector_nor vdda vssa a b y
xpa m a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpb y b m vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_nor


* Rising-edge flip-flop. The master has clocked feedback, so a slow clock tap
* at d is never fought and both data polarities are taken at one instant;
* rst_n low forces q low through the slave.
.subckt phase_detector_ff vdda vssa d ck ckb rst_n q s
xt1n d ckb m vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p d ck m vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1 vdda vssa m mb phase_detector_inv
xf1 vdda vssa mb mf phase_detector_small
xt3n mf ck m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p mf ckb m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2n mb ck s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p mb ckb s vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 vdda vssa s q phase_detector_inv_hvt
xk2 vdda vssa q s phase_detector_weak
xr s rst_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_detector_ff


* The same flip-flop, set by rst
.subckt phase_detector_ffs vdda vssa d ck ckb rst q s
xt1n d ckb m vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p d ck m vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1 vdda vssa m mb phase_detector_inv
xf1 vdda vssa mb mf phase_detector_small
xt3n mf ck m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p mf ckb m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2n mb ck s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p mb ckb s vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 vdda vssa s q phase_detector_inv_hvt
xk2 vdda vssa q s phase_detector_weak
xr s rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_detector_ffs
