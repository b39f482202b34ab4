Alnar lost f edge in a running loop, then reacquisition
.param tperiod=20n
.param trelease=300n
.param tend=4.8u
.param tkill=2.505u
.param vref_dc=0.15
.param vin_dc={0.15 + 0.5*0.222*vdd}

* SUPPLIES, pd high while they ramp
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vpd pd_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease+100p} 0)
rpd pd_source pd 500

* CLOCK, 50 MHz, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk 50

* INPUTS through the driver's impedance
vvin vin_source 0 {vin_dc}
rvin vin_source vin 1k
cvin vin 0 2p
vvref vref_source 0 {vref_dc}
rvref vref_source vref 1k
cvref vref 0 2p

* One f edge is shorted to ground on its way from the VTC to the phase detector.
vkill kill 0 pwl(0 0 {tkill-1.5n} 0 {tkill-1.4n} {vddd} {tkill+1.4n} {vddd} {tkill+1.5n} 0)
xkill xadc.f_vtc kill 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xadc vin vref clk pd code0 code1 code2 code3 code4 valid vdda 0 vddd 0 alnar
.include circuits/alnar.spice
* Every logic output is delayed by the synthesised logic's longest path from done to the fine code,
* from `tclsh tools/logic_delay.tcl` at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95. The supply
* tells the three corners apart.
.param logic_delay={vdd < 1.7 ? 1.75n : (vdd > 1.9 ? 0.51n : 0.81n)}
.model alnar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/alnar_ctrl.vvp"]
+ delay={logic_delay}

* LOADS
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
cvalid valid 0 10f

.option reltol=2e-3 klu
* Steps are held to 250 ps. With ngspice's own step control a 0.48 ns step across a fine ramp's
* trip point flipped both excess-delay chains' start latches at once and lost a search trial.
.tran {tperiod} {tend} 0 250p
.meas tran bench_period trig v(clk) val={vddd/2} rise=2 targ v(clk) val={vddd/2} rise=3
.meas tran bench_release when v(pd)={vddd/2} fall=1
.meas tran t_valid_lost when v(valid)={vddd/2} fall=1
.meas tran t_valid_back when v(valid)={vddd/2} rise=2

* One row a clock period, 5 ns after the outputs change on the falling edge. The quit keeps batch
* mode from running the transient a second time, which d_cosim cannot do.
.control
set wr_singlescale
run
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(vin) v(vref) v(vdda)
wrdata codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(vin) v(vref) v(vdda)
rusage all
quit
.endc
.end
