.subckt bias vdda vssa pd ib_ramp ib_line ib_ed

* POWER-DOWN
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pd inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp vp pdb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vp at vdda in power-down
xcln vn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vn at vssa in power-down

* BETA MULTIPLIER
xmp1 vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the 01v8 pfet needs over 1.1 V at slow_cold
xmp2 vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, short for a fast start
xmn1 vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, about 0.25 V overdrive
xmn2 vp vn rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units
xr rs vssa vssa sky130_fd_pr__res_high_po w=0.69 l=59 $ about 19 kohm, 5 uA at typical

* START-UP
xsup1 sx pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in power-down
xsup2 x vn sx vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt and long, a weak pull-up
xsen x vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x low once vn is up
xsoff x pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinj vp x vn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects into vn while x is high

* CASCODE GATE
xmp3 vc vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a whole unit current, so the three branch caps charge within 100 ns
xmn3 vc vc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ W/L of a unit over 4, gate at twice its overdrive
xclc vc pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vc at vssa in power-down

* OUTPUT BRANCHES
* Each branch takes the cascode gate through its own resistor onto its own MIM to vssa, so that a
* kick on one pin stays on that pin's cascode gate.
xramp vdda vssa pd vn vc ib_ramp bias_branch
xline vdda vssa pd vn vc ib_line bias_branch
xed vdda vssa pd vn vc ib_ed bias_branch
.ends bias

.subckt bias_branch vdda vssa pd vn vc out

* CASCODE GATE
xiso vc vcb vssa sky130_fd_pr__res_high_po w=0.35 l=45 $ about 50 kohm
xdc vcb vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, 200 times the cascode's gate-drain overlap
xclc vcb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK
xsink d vn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xcas out vcb d vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the pin free from vdda - 1.1 V up
.ends bias_branch
