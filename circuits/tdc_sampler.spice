.subckt tdc_sampler_inv a y vdda vssa wn=0.5 wp=1 l=0.15
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_inv

.subckt tdc_sampler_nand2 a b y vdda vssa wn=1 wp=1 l=0.15
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_nand2

.subckt tdc_sampler_nor2 a b y vdda vssa wn=0.5 wp=2 l=0.15
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_nor2

.subckt tdc_sampler_nor3 a b c y vdda vssa wn=0.5 wp=3 l=0.15
xpa mid1 a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb mid2 b mid1 vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c mid2 vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_nor3

* y = not((a1 and a2) or b)
.subckt tdc_sampler_aoi21 a1 a2 b y vdda vssa wn=1 wp=2 l=0.15
xpa1 mid a1 vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 mid a2 vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna1 y a1 nmid vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna2 nmid a2 vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_aoi21

* y = not((a1 or a2) and b)
.subckt tdc_sampler_oai21 a1 a2 b y vdda vssa wn=1 wp=2 l=0.15
xpa1 mid a1 vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 y a2 mid vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna1 nmid a1 vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna2 nmid a2 vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b nmid vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tdc_sampler_oai21


* Sampling flop. A clocked inverter writes the tap into state during the sample pulse; the NOR with
* the previous flop's state makes the output the prefix AND of the thermometer, and the weak keeper
* writes that back, so a bubble clears every flop above it.
.subckt tdc_sampler_flop tap sample sampleb previous state therm vdda vssa
* WRITE
xwrite_p write_p tap vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_p state sampleb write_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_n state sample write_n vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrite_n write_n tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PREFIX AND
xnor_pa nor_mid previous vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_pb therm state nor_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_na therm previous vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_nb therm state vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* KEEPER
xkeep_p state therm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n state therm vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tdc_sampler_flop

* Toggle on every rise of phase. The master node is dynamic only while phase is high (a few ns).
.subckt tdc_sampler_toggle phase phaseb rstb done vdda vssa
xm_p1 m_p done vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_p2 master phase m_p vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_n2 master phaseb m_n vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_n1 m_n done vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_p1 s_p master vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the rise of slave fights the keeper's nfet: a two-pfet stack needs 2 um
xs_p2 slave phaseb s_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_n2 slave phase s_n vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_n1 s_n master vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_p done slave vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, off in power-down and slow enough for done
xout_n done slave vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep_p slave done vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds slave high between toggles; the two-nfet stack overpowers it
xkeep_n slave done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: an nfet of 0.42/1 held slave low against the pfet stack
xreset slave rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tdc_sampler_toggle

.subckt tdc_sampler vdda vssa rst r_in f_in r_out f_out clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+  tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 done

* EDGE DETECTOR
* A rise of r_in gives a pulse as long as one slow inverter, so a wide input pulse never sets go twice.
* The pulse must outlast the go latch's own loop at fast_hot (with l=0.6 it was about 60 ps and go
* stopped at 0.7 V) and end before the cycle's end resets go (3 ns at the fastest).
xr_inv r_in r_inb vdda vssa tdc_sampler_inv wn=0.5 wp=1 l=0.15
xr_delay r_inb r_delayed vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=1.5
xr_pulse r_inb r_delayed r_pulse vdda_r vssa tdc_sampler_nor2
* f is taken by level (below); this inverter only gives f_in the same load as r_in.
xf_inv f_in f_inb vdda vssa tdc_sampler_inv wn=0.5 wp=1 l=0.15

* SEQUENCER LATCHES
xgo_set r_pulse go gob vdda vssa tdc_sampler_nor2
xgo_reset gob end rst go vdda vssa tdc_sampler_nor3
* f counts only inside a cycle, so a late f after an over-range clamp is ignored. The f level is
* used, not its edge pulse, because an injected pulse brings r and f together and go rises too late
* to overlap the edge pulse.
xf_set f_in go fseen fseenb vdda vssa tdc_sampler_aoi21
xf_reset fseenb end rst fseen vdda vssa tdc_sampler_nor3
xphase_set mux_out phase phaseb vdda vssa tdc_sampler_nor2
xphase_reset phaseb end rst phase vdda vssa tdc_sampler_nor3

* CLEAR AND RELAUNCH
xphase_delay1 phase phase_d1 vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.45
xphase_delay2 phase_d1 phase_delayed vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.45
xrun phaseb phase_delayed go runb vdda vssa tdc_sampler_oai21
xrun_inv runb run vdda_r vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xclear_inv run clear vdda vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xlaunch_inv clear line_in vdda_r vssa tdc_sampler_inv wn=2 wp=4 l=0.15

* DTC MUX
* Footed domino, evaluated only in the DTC phase. Stack j conducts when therm1..thermj are one and
* therm(j+1) is zero (state(j+1) is its complement), and fires on the rise of tap j.
xdtc gob phase dtc vdda_r vssa tdc_sampler_nor2
xprecharge dynamic dtc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeeper dynamic mux_out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfoot foot dtc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmux_inv dynamic mux_out vdda_r vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xstack0_top dynamic state1 stack0_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack0_mid stack0_a vdda stack0_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack0_tap stack0_b tap0 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack1_top dynamic state2 stack1_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack1_mid stack1_a therm1 stack1_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack1_tap stack1_b tap1 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack2_top dynamic state3 stack2_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack2_mid stack2_a therm2 stack2_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack2_tap stack2_b tap2 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack3_top dynamic state4 stack3_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack3_mid stack3_a therm3 stack3_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack3_tap stack3_b tap3 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack4_top dynamic state5 stack4_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack4_mid stack4_a therm4 stack4_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack4_tap stack4_b tap4 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack5_top dynamic state6 stack5_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack5_mid stack5_a therm5 stack5_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack5_tap stack5_b tap5 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack6_top dynamic state7 stack6_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack6_mid stack6_a therm6 stack6_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack6_tap stack6_b tap6 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack7_top dynamic state8 stack7_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack7_mid stack7_a therm7 stack7_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack7_tap stack7_b tap7 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack8_top dynamic state9 stack8_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack8_mid stack8_a therm8 stack8_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack8_tap stack8_b tap8 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack9_top dynamic state10 stack9_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack9_mid stack9_a therm9 stack9_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack9_tap stack9_b tap9 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack10_top dynamic state11 stack10_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack10_mid stack10_a therm10 stack10_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack10_tap stack10_b tap10 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack11_top dynamic state12 stack11_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack11_mid stack11_a therm11 stack11_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack11_tap stack11_b tap11 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack12_top dynamic state13 stack12_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack12_mid stack12_a therm12 stack12_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack12_tap stack12_b tap12 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack13_top dynamic state14 stack13_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack13_mid stack13_a therm13 stack13_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack13_tap stack13_b tap13 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack14_top dynamic state15 stack14_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack14_mid stack14_a therm14 stack14_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack14_tap stack14_b tap14 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack15_top dynamic state16 stack15_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack15_mid stack15_a therm15 stack15_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack15_tap stack15_b tap15 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack16_top dynamic vdda stack16_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack16_mid stack16_a therm16 stack16_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack16_tap stack16_b tap16 foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOPS
xflop1 tap1 sample sampleb rst state1 therm1 vdda vssa tdc_sampler_flop $ rst in place of vssa, so the nor's pull-up is stacked off in power-down
xflop2 tap2 sample sampleb state1 state2 therm2 vdda vssa tdc_sampler_flop
xflop3 tap3 sample sampleb state2 state3 therm3 vdda vssa tdc_sampler_flop
xflop4 tap4 sample sampleb state3 state4 therm4 vdda vssa tdc_sampler_flop
xflop5 tap5 sample sampleb state4 state5 therm5 vdda vssa tdc_sampler_flop
xflop6 tap6 sample sampleb state5 state6 therm6 vdda vssa tdc_sampler_flop
xflop7 tap7 sample sampleb state6 state7 therm7 vdda vssa tdc_sampler_flop
xflop8 tap8 sample sampleb state7 state8 therm8 vdda vssa tdc_sampler_flop
xflop9 tap9 sample sampleb state8 state9 therm9 vdda vssa tdc_sampler_flop
xflop10 tap10 sample sampleb state9 state10 therm10 vdda vssa tdc_sampler_flop
xflop11 tap11 sample sampleb state10 state11 therm11 vdda vssa tdc_sampler_flop
xflop12 tap12 sample sampleb state11 state12 therm12 vdda vssa tdc_sampler_flop
xflop13 tap13 sample sampleb state12 state13 therm13 vdda vssa tdc_sampler_flop
xflop14 tap14 sample sampleb state13 state14 therm14 vdda vssa tdc_sampler_flop
xflop15 tap15 sample sampleb state14 state15 therm15 vdda vssa tdc_sampler_flop
xflop16 tap16 sample sampleb state15 state16 therm16 vdda vssa tdc_sampler_flop

* SAMPLE
* The sample is taken by f, or by the far end of the line when f is late. An early f waits for the
* relaunch at line_in, two units ahead of tap0, because the flops capture about two units after take.
xtap0_nand tap0 phase_delayed r_startb vdda vssa tdc_sampler_nand2
xlaunch_nand line_in phase_delayed relaunchb vdda vssa tdc_sampler_nand2
xf_nand replica_end fseen f_arrivedb vdda vssa tdc_sampler_nand2
xend_nand line_end phase_delayed line_endb vdda vssa tdc_sampler_nand2
xsample f_arrivedb line_endb relaunchb take vdda vssa tdc_sampler_aoi21
xtake_inv take takeb vdda vssa tdc_sampler_inv wn=0.5 wp=1 l=0.15
xtake_delay takeb take_delayed vdda vssa tdc_sampler_inv wn=0.42 wp=0.84 l=0.5
xpulse takeb take_delayed sample_pulse vdda_r vssa tdc_sampler_nor2 wn=1 wp=4
* rst holds the sample pulse open, so the flops load the cleared taps.
xpulse_rst_p1 pulse_rst_mid sample_pulse vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpulse_rst_p2 sampleb rst pulse_rst_mid vdda sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ hvt, so it is quiet in power-down, and wider, since every sample pulse ends through it
xpulse_rst_n1 sampleb sample_pulse vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpulse_rst_n2 sampleb rst vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpulse_inv sampleb sample vdda vssa tdc_sampler_inv wn=3 wp=6 l=0.15
xend_delay1 take_delayed end_d1 vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.3
xend_delay2 end_d1 end vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.3

* OUTPUTS
* f_out also waits for r_out, so an early f leaves with r. Both nors take r_startb on the same input.
xr_out rst r_startb r_out vdda vssa tdc_sampler_nor2 wn=1 wp=4 $ rst in place of vssa turns the top pfet off only in power-down
xf_out1 take_delayed f_outb vdda vssa tdc_sampler_inv wn=0.42 wp=0.84 l=0.5
xf_out2 f_outb r_startb f_out vdda vssa tdc_sampler_nor2 wn=1 wp=4

* DONE
xrst_p rstb rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, off in power-down
xrst_n rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtoggle phase phaseb rstb done vdda vssa tdc_sampler_toggle

* REPLICA
* Logic on the f path copies the gates of the r path between go and the relaunched tap0; the two
* replica units in the array copy the four front dummies.
xrep_run vdda vssa fseen rep_runb vdda vssa tdc_sampler_oai21
xrep_run_inv rep_runb rep_run vdda_f vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xrep_clear_inv rep_run rep_clear vdda vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xrep_launch_inv rep_clear replica_in vdda_f vssa tdc_sampler_inv wn=2 wp=4 l=0.15
xrep_precharge rep_dynamic fseen vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_keeper rep_dynamic rep_mux vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_foot rep_foot fseen vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_stack_top rep_dynamic vdda rep_stack_a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_stack_mid rep_stack_a vdda rep_stack_b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_stack_tap rep_stack_b replica_out rep_foot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_mux_inv rep_dynamic rep_mux vdda_f vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xrep_phase_set rep_mux vssa rep_phaseb vdda vssa tdc_sampler_nor2
xrep_phase_reset rep_phaseb vssa rst rep_phase vdda vssa tdc_sampler_nor3 $ takes rst like phase_reset, so its pull-up is stacked off in power-down
xrep_phase_delay1 rep_phase rep_phase_d1 vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.45
xrep_phase_delay2 rep_phase_d1 rep_phase_delayed vdda vssa tdc_sampler_inv wn=0.42 wp=0.42 l=0.45
xrep_relaunch vssa rep_phase_delayed vdda rep_relaunchb vdda vssa tdc_sampler_oai21
xrep_relaunch_inv rep_relaunchb rep_relaunch vdda_f vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xrep_relaunch_inv2 rep_relaunch rep_relaunch2 vdda vssa tdc_sampler_inv wn=1 wp=2 l=0.15
xrep_relaunch_inv3 rep_relaunch2 replica_end vdda_f vssa tdc_sampler_inv wn=2 wp=4 l=0.15
* SLEEP HEADERS
* The gates on vdda_r and vdda_f have low outputs while rst is high, held by their own nfets, so
* their pfets lose the supply instead of leaking 1 uA with it across them at fast_hot. The r path and
* the replica have a header each, so that neither dips the other's supply. The sampler has no pd_a,
* so the headers follow rst and recharge their decaps at every release.
xsleep_p sleep_n rst vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, off in power-down
xsleep_n sleep_n rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsleep_ip sleep sleep_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both header gates
xsleep_in sleep sleep_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xheader_r vdda_r sleep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ ten times the pfets it feeds
xdecap_r vssa vdda_r vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 pF, supplies each edge's charge
xheader_f vdda_f sleep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xdecap_f vssa vdda_f vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tdc_sampler
