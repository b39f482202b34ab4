Alnar power-down current with the clock running
.param tperiod=20n

* SUPPLIES ramp with pd high
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vpd pd_source 0 pwl(0 0 100n {vddd})
rpd pd_source pd 500

* CLOCK keeps running in power-down
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk 50

* INPUTS
vvin vin_source 0 {0.15 + 0.5*0.222*vdd}
rvin vin_source vin 1k
cvin vin 0 2p
vvref vref_source 0 0.15
rvref vref_source vref 1k
cvref vref 0 2p

xadc vin vref clk pd code0 code1 code2 code3 code4 valid vdda 0 vddd 0 alnar
.include circuits/alnar.spice
.model alnar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/alnar_ctrl.vvp"]

* AVERAGE over whole clock periods
* pd resets the logic asynchronously, and pd_a and rst hold every block's state and clamp its bias nets
* from early in the ramp, so every node is driven and the current is flat a few nanoseconds after the
* supplies. The window starts five clock periods after the ramp. pd_drift_ua, the change from the five
* periods before, shows whether a net is still charging from leakage alone.
.option klu
.tran 1n {5n + 15*tperiod}
.meas tran i_early avg i(vdda) from={5n + 5*tperiod} to={5n + 10*tperiod}
.meas tran i_vdda avg i(vdda) from={5n + 10*tperiod} to={5n + 15*tperiod}
.meas tran i_pd_ua param='-i_vdda*1e6'
.meas tran pd_drift_ua param='(i_early-i_vdda)*1e6'
.end
