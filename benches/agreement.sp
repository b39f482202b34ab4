Alnar mean code at three adjacent DC levels of the nine-point sweep
.param tperiod=20n
.param trelease=50n
.param tlevel2=2.1u
.param tlevel3=2.4u
.param tend=2.7u
.param group={dc_group}
.param u1={1 + (3*group - 3)*1.75}
.param u2={u1 + 1.75}
.param u3={u2 + 1.75}
.param vin1={0.15 + u1/16*0.222*vdd}
.param vin2={0.15 + u2/16*0.222*vdd}
.param vin3={0.15 + u3/16*0.222*vdd}

* SUPPLIES at their final value; pd resets the logic and is then released
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease+100p} 0)
rpd pd_source pd 500

* CLOCK
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk 50

* INPUTS: three levels, each step at a falling clock edge
vvin vin_source 0 pwl(0 {vin1} {tlevel2+15n} {vin1} {tlevel2+16n} {vin2} {tlevel3+15n} {vin2}
+ {tlevel3+16n} {vin3})
rvin vin_source vin 1k
cvin vin 0 2p
vvref vref_source 0 0.15
rvref vref_source vref 1k
cvref vref 0 2p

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

* KLU and a relative tolerance of 2e-3 keep the whole-circuit runs inside CI's time. KLU took a 1.5 us
* wake-up at typical from 845 s to 488 s of CPU with the same supply current to 0.05%. The tolerance
* cut a 0.5 us copy of the agreement deck by 19%; its effect on the codes has not been compared.
.option reltol=2e-3 klu
* Steps are held to 250 ps. With ngspice's own step control a 0.48 ns step across a fine ramp's
* trip point flipped both excess-delay chains' start latches at once and lost a search trial.
.tran {tperiod} {tend} 0 250p
.meas tran bench_period trig v(clk) val={vddd/2} rise=2 targ v(clk) val={vddd/2} rise=3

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
