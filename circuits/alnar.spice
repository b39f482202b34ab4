* Alnar top: the analog loop, alnar_ctrl under d_cosim, and kit buffers at every bridge.
* The bench defines the model alnar_ctrl_logic (d_cosim with the built alnar_ctrl image).
.subckt alnar vin vref clk pd code0 code1 code2 code3 code4 valid vdda vssa vddd vssd

* CLOCK
xclock_buffer clk vssd vssd vddd vddd clk_buffered sky130_fd_sc_hd__clkbuf_4

* LOGIC
* One threshold on the input bridge: a band between two thresholds makes X, and 1-X-0 is two
* falling edges to the logic.
abridge_in [clk_buffered pd lead lag extra done therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16]
+ [d_clk d_pd d_lead d_lag d_extra d_done d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16] alnar_bridge_in
actrl [d_clk d_pd d_lead d_lag d_extra d_done d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8
+ d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16]
+ [d_pd_a d_rst d_acq d_c0 d_c1 d_c2 d_c3 d_g0 d_g1 d_g2 d_g3 d_g4 d_g5 d_g6 d_g7
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_valid] alnar_ctrl_logic
abridge_out [d_pd_a d_rst d_acq d_c0 d_c1 d_c2 d_c3 d_g0 d_g1 d_g2 d_g3 d_g4 d_g5 d_g6 d_g7
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_valid]
+ [l_pd_a l_rst l_acq l_c0 l_c1 l_c2 l_c3 l_g0 l_g1 l_g2 l_g3 l_g4 l_g5 l_g6 l_g7
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_valid] alnar_bridge_out
.model alnar_bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model alnar_bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* KIT BUFFERS TO THE ANALOG BLOCKS AND OUTPUTS
xbuffer_pd_a l_pd_a vssd vssd vddd vddd pd_a sky130_fd_sc_hd__buf_2
xbuffer_rst l_rst vssd vssd vddd vddd rst sky130_fd_sc_hd__buf_4
xbuffer_acq l_acq vssd vssd vddd vddd acq sky130_fd_sc_hd__buf_2
xbuffer_c0 l_c0 vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuffer_c1 l_c1 vssd vssd vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuffer_c2 l_c2 vssd vssd vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuffer_c3 l_c3 vssd vssd vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuffer_g0 l_g0 vssd vssd vddd vddd g0 sky130_fd_sc_hd__buf_1
xbuffer_g1 l_g1 vssd vssd vddd vddd g1 sky130_fd_sc_hd__buf_1
xbuffer_g2 l_g2 vssd vssd vddd vddd g2 sky130_fd_sc_hd__buf_1
xbuffer_g3 l_g3 vssd vssd vddd vddd g3 sky130_fd_sc_hd__buf_1
xbuffer_g4 l_g4 vssd vssd vddd vddd g4 sky130_fd_sc_hd__buf_1
xbuffer_g5 l_g5 vssd vssd vddd vddd g5 sky130_fd_sc_hd__buf_1
xbuffer_g6 l_g6 vssd vssd vddd vddd g6 sky130_fd_sc_hd__buf_1
xbuffer_g7 l_g7 vssd vssd vddd vddd g7 sky130_fd_sc_hd__buf_1
xbuffer_code0 l_code0 vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuffer_code1 l_code1 vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuffer_code2 l_code2 vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuffer_code3 l_code3 vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuffer_code4 l_code4 vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuffer_valid l_valid vssd vssd vddd vddd valid sky130_fd_sc_hd__buf_2

* ANALOG LOOP
xbias vdda vssa pd_a ib_ramp ib_line ib_ed bias
xvtc vdda vssa ib_ramp rst pd_a r_excess f_excess vin vref r_vtc f_vtc vtc
xphase vdda vssa rst clk_buffered acq r_vtc f_vtc r_phase f_phase lead lag extra phase_detector
xline vdda vssa ib_line rst pd_a clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array
xsampler vdda vssa rst r_phase f_phase r_sampler f_sampler clear line_in tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 done tdc_sampler
xexcess vdda vssa ib_ed rst pd_a clear r_sampler f_sampler c3 c2 c1 c0 g7 g6 g5 g4 g3 g2 g1 g0 r_excess
+ f_excess excess_delay

* WIRE ESTIMATES
cw_r_excess r_excess vssa 10f
cw_f_excess f_excess vssa 10f
cw_r_vtc r_vtc vssa 10f
cw_f_vtc f_vtc vssa 10f
cw_r_phase r_phase vssa 10f
cw_f_phase f_phase vssa 10f
cw_r_sampler r_sampler vssa 10f
cw_f_sampler f_sampler vssa 10f
cw_rst rst vssa 40f
cw_clk clk_buffered vssa 20f
cw_ib_ramp ib_ramp vssa 20f
cw_ib_line ib_line vssa 30f
cw_ib_ed ib_ed vssa 30f
.ends alnar
