Alnar power-down current with the clock running
.param tperiod=20n

* SUPPLIES
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vpd pd_source 0 {vddd}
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

* Average over whole clock periods, after the supply ramp has settled.
.tran 1n 2u
.meas tran i_vdda avg i(vdda) from=1u to=2u
.meas tran i_pd_ua param='-i_vdda*1e6'
.end
