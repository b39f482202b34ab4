Alnar power-down leakage by block
.param tperiod=20n

* SUPPLIES
* Every analog block has its own vdda source. The supplies are up from the start, so the operating
* point puts every net that leakage alone defines at its settled value; the transient then checks it.
vdda_bias vdda_bias 0 {vdd}
vdda_vtc vdda_vtc 0 {vdd}
vdda_line vdda_line 0 {vdd}
vdda_sampler vdda_sampler 0 {vdd}
vdda_phase vdda_phase 0 {vdd}
vdda_excess vdda_excess 0 {vdd}
vddd vddd 0 {vddd}

* CONTROLS AS ALNAR_CTRL HOLDS THEM IN POWER-DOWN
* pd_a and rst high, acq low, coarse 1000 and fine 64 (Gray 01100000)
.subckt level out vddd value=0
vsource in 0 {value}
rsource in drive 500
xbuffer drive 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends level
xpd_a pd_a vddd level value={vddd}
xrst rst vddd level value={vddd}
xacq acq vddd level value=0
xc3 c3 vddd level value={vddd}
xc2 c2 vddd level value=0
xc1 c1 vddd level value=0
xc0 c0 vddd level value=0
xg7 g7 vddd level value=0
xg6 g6 vddd level value={vddd}
xg5 g5 vddd level value={vddd}
xg4 g4 vddd level value=0
xg3 g3 vddd level value=0
xg2 g2 vddd level value=0
xg1 g1 vddd level value=0
xg0 g0 vddd level value=0

* CLOCK keeps running into the phase detector
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk 50
xclock_buffer clk 0 0 vddd vddd clk_buffered sky130_fd_sc_hd__clkbuf_4

* INPUTS at mid-scale
vvin vin_source 0 {0.15 + 0.5*0.222*vdd}
rvin vin_source vin 1k
cvin vin 0 2p
vvref vref_source 0 0.15
rvref vref_source vref 1k
cvref vref 0 2p

* BLOCKS, wired as in the top
xbias vdda_bias 0 pd_a ib_ramp ib_line ib_ed bias
xvtc vdda_vtc 0 ib_ramp rst pd_a r_excess f_excess vin vref r_vtc f_vtc vtc
xphase vdda_phase 0 rst clk_buffered acq r_vtc f_vtc r_phase f_phase lead lag extra phase_detector
xline vdda_line 0 ib_line rst pd_a clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array
xsampler vdda_sampler 0 rst r_phase f_phase r_sampler f_sampler clear line_in tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 done tdc_sampler
xexcess vdda_excess 0 ib_ed rst pd_a clear r_sampler f_sampler c3 c2 c1 c0 g7 g6 g5 g4 g3 g2 g1 g0 r_excess f_excess
+ excess_delay

* LOGIC INPUTS
* The outputs to alnar_ctrl drive the input bridge, which has no load; a kit inverter stands in.
.subckt logic_load in vddd
xinverter in 0 0 vddd vddd out sky130_fd_sc_hd__inv_1
.ends logic_load
xload_lead lead vddd logic_load
xload_lag lag vddd logic_load
xload_extra extra vddd logic_load
xload_done done vddd logic_load
xload_t1 therm1 vddd logic_load
xload_t2 therm2 vddd logic_load
xload_t3 therm3 vddd logic_load
xload_t4 therm4 vddd logic_load
xload_t5 therm5 vddd logic_load
xload_t6 therm6 vddd logic_load
xload_t7 therm7 vddd logic_load
xload_t8 therm8 vddd logic_load
xload_t9 therm9 vddd logic_load
xload_t10 therm10 vddd logic_load
xload_t11 therm11 vddd logic_load
xload_t12 therm12 vddd logic_load
xload_t13 therm13 vddd logic_load
xload_t14 therm14 vddd logic_load
xload_t15 therm15 vddd logic_load
xload_t16 therm16 vddd logic_load

* WIRE ESTIMATES, as in the top
cw_r_excess r_excess 0 10f
cw_f_excess f_excess 0 10f
cw_r_vtc r_vtc 0 10f
cw_f_vtc f_vtc 0 10f
cw_r_phase r_phase 0 10f
cw_f_phase f_phase 0 10f
cw_r_sampler r_sampler 0 10f
cw_f_sampler f_sampler 0 10f
cw_rst rst 0 40f
cw_clk clk_buffered 0 20f
cw_ib_ramp ib_ramp 0 20f
cw_ib_line ib_line 0 30f
cw_ib_ed ib_ed 0 30f

* Whole clock periods from the fourth edge on. Nothing on vdda toggles in power-down, so the
* average differs from the operating point only by the clock's coupling into the gated first stage.
.option klu
.tran 0.2n {5n + 8*tperiod}
.meas tran i_bias avg i(vdda_bias) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran i_vtc avg i(vdda_vtc) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran i_line avg i(vdda_line) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran i_sampler avg i(vdda_sampler) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran i_phase avg i(vdda_phase) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran i_excess avg i(vdda_excess) from={5n + 3*tperiod} to={5n + 8*tperiod}
.meas tran leak_bias_ua param='-i_bias*1e6'
.meas tran leak_vtc_ua param='-i_vtc*1e6'
.meas tran leak_line_ua param='-i_line*1e6'
.meas tran leak_sampler_ua param='-i_sampler*1e6'
.meas tran leak_phase_ua param='-i_phase*1e6'
.meas tran leak_excess_ua param='-i_excess*1e6'
.meas tran leak_total_ua param='leak_bias_ua+leak_vtc_ua+leak_line_ua+leak_sampler_ua+leak_phase_ua+leak_excess_ua'
.end
