* Starved inverter. The timing side carries the unit current; the other side is deliberately weak or
* strong so that it never shares the edge with the timing side.
.subckt delay_array_inverter in out vdda vssa vbp vbn wsp=0.42 lsp=8 wip=0.5 lip=0.35 win=4 lin=0.5 wsn=24 lsn=1.5
xstarve_p sp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wsp} l={lsp} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xinput_p out in sp vdda sky130_fd_pr__pfet_01v8_lvt w={wip} l={lip} ad={0.29*wip} as={0.29*wip} pd={2*(wip+0.29)} ps={2*(wip+0.29)}
xinput_n out in sn vssa sky130_fd_pr__nfet_01v8 w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
xstarve_n sn vbn vssa vssa sky130_fd_pr__nfet_01v8 w={wsn} l={lsn} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
.ends delay_array_inverter

* Non-inverting unit. The first inverter discharges the middle node on its nfet starver (its pfet side
* only holds the node), the second charges the output on its lvt pfet starver against a strong nfet
* side, so both thresholds are set by nfet inputs. Input devices are wide so that the starvers, not
* the switches, set the current, and long enough that their mismatch stays near 0.2 % of a unit.
.subckt delay_array_unit in out vdda vssa vbp vbn clearn clearb cmid=2.8 cout=1.5
xfall in middle vdda vssa vbp vbn delay_array_inverter wsp=0.42 lsp=8 wip=0.5 lip=0.35 win=4 lin=0.5 wsn=24 lsn=1.5
xrise middle out vdda vssa vbp vbn delay_array_inverter wsp=24 lsp=1 wip=4 lip=0.35 win=3 lin=0.5 wsn=8 lsn=0.5
xcap_middle middle vssa sky130_fd_pr__cap_mim_m3_1 w={cmid} l={cmid} $ 17.4 fF, 39% of the middle node (44.8 fF)
xcap_out out vssa sky130_fd_pr__cap_mim_m3_1 w={cout} l={cout} $ 5.4 fF, 11% of the output node (49.9 fF) with its tap load

* CLEAR
* Both nodes are forced, because each starver can hold a node against the other side for a whole unit.
xclear_middle middle clearb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_out out clearn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends delay_array_unit

* Sampler and mux input of a tap, for the nodes that have none (dummies and replica).
.subckt delay_array_load tap vdda vssa
xflop_p vdda tap vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflop_n vssa tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmux_n vssa tap vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_array_load

.subckt delay_array vdda vssa ib_line rst pd_a clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out

* BIAS
* Each starver net has its own 30 uA branch into a diode that copies its starvers at about a tenth
* of their current, so that the starver gates (about 4 pF a net) settle within the bias wait. The
* starver current is about 25% above the first circuit's, which gives 260 ps at typical: the
* unit's inputs limit it, and 5% more current shortens it by only 1%.
xbias_diode ib_line ib_line vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_mirror_n vbn ib_line vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_vbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.41 l=1.5 ad=0.7 as=0.7 pd=5.4 ps=5.4
xbias_mirror_p bias_feed ib_line vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_feed bias_feed bias_feed vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_sink vbp bias_feed vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_vbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.41 l=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
xdecouple_n vbn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecouple_p vdda vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* POWER-DOWN CLAMPS
* A floating vbn self-biases the starvers through leakage, so both nets are clamped off. The local
* inverter is long, so that it leaks little.
xpd_inv_p pd_b pd_a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd_inv_n pd_b pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_line ib_line pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_vbp vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_vbn vbn pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_feed bias_feed pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLEAR DRIVERS
xclear_nor_p clear_mid clear vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclear_nor_pp clearb rst clear_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclear_nor_n1 clearb clear vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_nor_n2 clearb rst vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_inv_p clearn clearb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclear_inv_n clearn clearb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MAIN LINE
xfront1 line_in front1 vdda vssa vbp vbn clearn clearb delay_array_unit
xfront2 front1 tap0 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit1 tap0 tap1 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit2 tap1 tap2 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit3 tap2 tap3 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit4 tap3 tap4 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit5 tap4 tap5 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit6 tap5 tap6 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit7 tap6 tap7 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit8 tap7 tap8 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit9 tap8 tap9 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit10 tap9 tap10 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit11 tap10 tap11 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit12 tap11 tap12 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit13 tap12 tap13 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit14 tap13 tap14 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit15 tap14 tap15 vdda vssa vbp vbn clearn clearb delay_array_unit
xunit16 tap15 tap16 vdda vssa vbp vbn clearn clearb delay_array_unit
xend1 tap16 end1 vdda vssa vbp vbn clearn clearb delay_array_unit
xend2 end1 line_end vdda vssa vbp vbn clearn clearb delay_array_unit
xload_front1 front1 vdda vssa delay_array_load
xload_end1 end1 vdda vssa delay_array_load

* REPLICA
* Four units copy the front dummies of the DTC and TDC phases. The replica is held clear while
* replica_in is low, so a clear of the main line never cuts an f edge.
xrclear_inv_p replica_low replica_in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclear_inv_n replica_low replica_in vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrclear_nor_p rclear_mid replica_low vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrclear_nor_pp rclearb rst rclear_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrclear_nor_n1 rclearb replica_low vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclear_nor_n2 rclearb rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclear_inv2_p rclearn rclearb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclear_inv2_n rclearn rclearb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica1 replica_in replica1 vdda vssa vbp vbn rclearn rclearb delay_array_unit cmid=4.1
xreplica2 replica1 replica2 vdda vssa vbp vbn rclearn rclearb delay_array_unit cmid=4.1
xreplica3 replica2 replica3 vdda vssa vbp vbn rclearn rclearb delay_array_unit cmid=4.1
xreplica4 replica3 replica_out vdda vssa vbp vbn rclearn rclearb delay_array_unit cmid=4.1
xload_replica1 replica1 vdda vssa delay_array_load
xload_replica2 replica2 vdda vssa delay_array_load
xload_replica3 replica3 vdda vssa delay_array_load
xload_replica4 replica_out vdda vssa delay_array_load
.ends delay_array
