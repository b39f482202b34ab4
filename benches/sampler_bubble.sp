Bubble in the sampled thermometer: decode and DTC select must follow the consecutive-ones rule
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias ib_line 0 5u

* STIMULUS
* Cycle 0 samples a width of 2.25 ns (code 5 to 15 over the corners) while flop 4 is forced to zero,
* so the raw sample is 111 0 1...1. Cycle 1 runs the DTC on that code. Cycles 2 and 3 run the DTC
* on codes 3 and 4 set directly, as references.
vr r_src 0 pwl(0 0 10.0000n 0 10.1000n {vddd} 12.0000n {vddd} 12.1000n 0 30.0000n 0 30.1000n {vddd} 32.0000n {vddd} 32.1000n 0 50.0000n 0 50.1000n {vddd} 52.0000n {vddd} 52.1000n 0 70.0000n 0 70.1000n {vddd} 72.0000n {vddd} 72.1000n 0)
vf f_src 0 pwl(0 0 12.2500n 0 12.3500n {vddd} 14.2500n {vddd} 14.3500n 0 31.0000n 0 31.1000n {vddd} 33.0000n {vddd} 33.1000n 0 51.0000n 0 51.1000n {vddd} 53.0000n {vddd} 53.1000n 0 71.0000n 0 71.1000n {vddd} 73.0000n {vddd} 73.1000n 0)
vrst rst_src 0 pwl(0 {vddd} 4n {vddd} 4.1n 0)
rr r_src r_a 500
rf f_src f_a 500
rrst rst_src rst_a 500
xbuf_r r_a 0 0 vddd vddd r_in sky130_fd_sc_hd__buf_2
xbuf_f f_a 0 0 vddd vddd f_in sky130_fd_sc_hd__buf_2
xbuf_rst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* BUBBLE
* A 200 ohm switch holds flop 4's state high (a sampled zero) through the whole sample of cycle 0.
.model force_switch sw vt=0.5 vh=0.01 ron=200 roff=1e12
vbubble bubble 0 pwl(0 0 11.500n 0 11.550n 1 19.000n 1 19.050n 0)
sbubble vdda xsampler.state4 bubble 0 force_switch

* REFERENCE CODES
vforce force 0 pwl(0 0 45.0000n 0 45.0500n 1 46.0000n 1 46.0500n 0 65.0000n 0 65.0500n 1 66.0000n 1 66.0500n 0)
vlevel1 level1 0 pwl(0 0 55.000n 0 55.100n 0)
sforce1 level1 xsampler.state1 force 0 force_switch
vlevel2 level2 0 pwl(0 0 55.000n 0 55.100n 0)
sforce2 level2 xsampler.state2 force 0 force_switch
vlevel3 level3 0 pwl(0 0 55.000n 0 55.100n 0)
sforce3 level3 xsampler.state3 force 0 force_switch
vlevel4 level4 0 pwl(0 {vdd} 55.000n {vdd} 55.100n 0)
sforce4 level4 xsampler.state4 force 0 force_switch
vlevel5 level5 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce5 level5 xsampler.state5 force 0 force_switch
vlevel6 level6 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce6 level6 xsampler.state6 force 0 force_switch
vlevel7 level7 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce7 level7 xsampler.state7 force 0 force_switch
vlevel8 level8 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce8 level8 xsampler.state8 force 0 force_switch
vlevel9 level9 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce9 level9 xsampler.state9 force 0 force_switch
vlevel10 level10 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce10 level10 xsampler.state10 force 0 force_switch
vlevel11 level11 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce11 level11 xsampler.state11 force 0 force_switch
vlevel12 level12 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce12 level12 xsampler.state12 force 0 force_switch
vlevel13 level13 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce13 level13 xsampler.state13 force 0 force_switch
vlevel14 level14 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce14 level14 xsampler.state14 force 0 force_switch
vlevel15 level15 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce15 level15 xsampler.state15 force 0 force_switch
vlevel16 level16 0 pwl(0 {vdd} 55.000n {vdd} 55.100n {vdd})
sforce16 level16 xsampler.state16 force 0 force_switch

* PAIR
xline vdda 0 ib_line rst 0 clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array
xsampler vdda 0 rst r_in f_in r_out f_out clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ line_end replica_in replica_out therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 done tdc_sampler

* LOADS
xload_r r_out 0 0 vdda vdda r_load sky130_fd_sc_hd__buf_2
xload_f f_out 0 0 vdda vdda f_load sky130_fd_sc_hd__buf_2
cw_r_out r_out 0 10f
cw_f_out f_out 0 10f
cw_done done 0 10f
cw_therm1 therm1 0 10f
cw_therm2 therm2 0 10f
cw_therm3 therm3 0 10f
cw_therm4 therm4 0 10f
cw_therm5 therm5 0 10f
cw_therm6 therm6 0 10f
cw_therm7 therm7 0 10f
cw_therm8 therm8 0 10f
cw_therm9 therm9 0 10f
cw_therm10 therm10 0 10f
cw_therm11 therm11 0 10f
cw_therm12 therm12 0 10f
cw_therm13 therm13 0 10f
cw_therm14 therm14 0 10f
cw_therm15 therm15 0 10f
cw_therm16 therm16 0 10f

.option klu
.tran 20p 90n

* CHECKS
.meas tran th1 find v(therm1) at=29.000n
.meas tran th2 find v(therm2) at=29.000n
.meas tran th3 find v(therm3) at=29.000n
.meas tran th4 find v(therm4) at=29.000n
.meas tran th5 find v(therm5) at=29.000n
.meas tran th6 find v(therm6) at=29.000n
.meas tran th7 find v(therm7) at=29.000n
.meas tran th8 find v(therm8) at=29.000n
.meas tran th9 find v(therm9) at=29.000n
.meas tran th10 find v(therm10) at=29.000n
.meas tran th11 find v(therm11) at=29.000n
.meas tran th12 find v(therm12) at=29.000n
.meas tran th13 find v(therm13) at=29.000n
.meas tran th14 find v(therm14) at=29.000n
.meas tran th15 find v(therm15) at=29.000n
.meas tran th16 find v(therm16) at=29.000n
.meas tran code param='(th1>vdd/2?1:0)+(th2>vdd/2?1:0)+(th3>vdd/2?1:0)+(th4>vdd/2?100:0)+(th5>vdd/2?100:0)+(th6>vdd/2?100:0)+(th7>vdd/2?100:0)+(th8>vdd/2?100:0)+(th9>vdd/2?100:0)+(th10>vdd/2?100:0)+(th11>vdd/2?100:0)+(th12>vdd/2?100:0)+(th13>vdd/2?100:0)+(th14>vdd/2?100:0)+(th15>vdd/2?100:0)+(th16>vdd/2?100:0)'
.meas tran dtc1 trig v(line_in) val='vdd/2' rise=1 td=29.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=29.500n
.meas tran dtc2 trig v(line_in) val='vdd/2' rise=1 td=49.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=49.500n
.meas tran dtc3 trig v(line_in) val='vdd/2' rise=1 td=69.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=69.500n
.meas tran bubble_errors param='(abs(code - 3) > 0.5 ? 1 : 0) + (abs(dtc1 - dtc2) > 0.25*(dtc3 - dtc2) ? 1 : 0)'
.end
