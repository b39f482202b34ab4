Alnar loop path at full scale, excess delay at its shortest code
.param tperiod=20n
.param vin_dc={0.15 + 0.222*vdd}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL through kit buffers: blocks active, rst released at 4 ns, then raised to clear the line
* and released with acq on the falling edge before the trial, as the logic does
vlow low_source 0 0
rlow low_source low_a 500
xbuffer_pd low_a 0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_2
vacq acq_source 0 pwl(0 0 95n 0 95.1n {vddd} 115n {vddd} 115.1n 0)
racq acq_source acq_a 500
xbuffer_acq acq_a 0 0 vddd vddd acq sky130_fd_sc_hd__buf_2
xbuffer_code low_a 0 0 vddd vddd code_low sky130_fd_sc_hd__buf_4
vrst rst_source 0 pwl(0 {vddd} 4n {vddd} 4.1n 0 85n 0 85.1n {vddd} 95n {vddd} 95.1n 0)
rrst rst_source rst_a 500
xbuffer_rst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_4

* CLOCK, rising at 5 ns and every period
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk_a 50
xbuffer_clk clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* RETURNING PULSE
* r and f leave the excess delay together, as at a code of exactly u, 1 ns wide, at 20, 40 and
* 60 ns. The first pass sets D = 16 from the reset code 0, so passes two and three are the loop's.
* The clock edge at 105 ns then injects a trial pulse.
vpass pass_source 0 pwl(0 0 20n 0 20.1n {vddd} 21.1n {vddd} 21.2n 0 40n 0 40.1n {vddd} 41.1n {vddd}
+ 41.2n 0 60n 0 60.1n {vddd} 61.1n {vddd} 61.2n 0)
rpass_r pass_source pass_r 500
rpass_f pass_source pass_f 500
xbuffer_r pass_r 0 0 vddd vddd r_in sky130_fd_sc_hd__buf_2
xbuffer_f pass_f 0 0 vddd vddd f_in sky130_fd_sc_hd__buf_2

* INPUTS through the driver's impedance, u = 16
vvin vin_source 0 {vin_dc}
rvin vin_source vin 1k
cvin vin 0 2p
vvref vref_source 0 0.15
rvref vref_source vref 1k
cvref vref 0 2p

* LOOP, opened after the excess delay
xbias vdda 0 pd_a ib_ramp ib_line ib_ed bias
xvtc vdda 0 ib_ramp rst pd_a r_in f_in vin vref r_vtc f_vtc vtc
xphase vdda 0 rst clk acq r_vtc f_vtc r_phase f_phase lead lag extra phase_detector
xline vdda 0 ib_line rst pd_a clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array
xsampler vdda 0 rst r_phase f_phase r_sampler f_sampler clear line_in tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 done tdc_sampler
xexcess vdda 0 ib_ed rst pd_a clear r_sampler f_sampler code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low r_excess f_excess excess_delay

* LOADS: the VTC's inputs on the excess delay, kit buffers at the logic's inputs
xload_r r_excess 0 0 vdda vdda r_next sky130_fd_sc_hd__inv_1
xload_f f_excess 0 0 vdda vdda f_next sky130_fd_sc_hd__inv_1
xload_lead lead 0 0 vddd vddd lead_next sky130_fd_sc_hd__buf_1
xload_lag lag 0 0 vddd vddd lag_next sky130_fd_sc_hd__buf_1
xload_extra extra 0 0 vddd vddd extra_next sky130_fd_sc_hd__buf_1
xload_done done 0 0 vddd vddd done_next sky130_fd_sc_hd__buf_1
cw_r_excess r_excess 0 10f
cw_f_excess f_excess 0 10f
cw_r_vtc r_vtc 0 10f
cw_f_vtc f_vtc 0 10f
cw_r_phase r_phase 0 10f
cw_f_phase f_phase 0 10f
cw_r_sampler r_sampler 0 10f
cw_f_sampler f_sampler 0 10f
cw_ib_ramp ib_ramp 0 20f
cw_ib_line ib_line 0 30f
cw_ib_ed ib_ed 0 30f

.option klu
.tran 20p 113n

* PASSES TWO AND THREE
* Each pass is timed from f entering the VTC to f leaving the sampler (the f path outside the
* excess delay) and to f leaving the excess delay (the whole loop at the shortest code). Edges are
* counted, because a slow pass leaves the excess delay after the next one has entered the VTC; a
* lost or extra edge shows as a path near zero or near a whole period.
.meas tran in2 when v(f_in)={vddd/2} rise=2
.meas tran in3 when v(f_in)={vddd/2} rise=3
.meas tran sampler2 when v(f_sampler)={vdd/2} rise=2
.meas tran sampler3 when v(f_sampler)={vdd/2} rise=3
.meas tran excess2 when v(f_excess)={vdd/2} rise=2
.meas tran excess3 when v(f_excess)={vdd/2} rise=3
.meas tran fpath2 param='(sampler2 - in2)*1e9'
.meas tran fpath3 param='(sampler3 - in3)*1e9'
.meas tran loop2 param='(excess2 - in2)*1e9'
.meas tran loop3 param='(excess3 - in3)*1e9'
.meas tran fpath_ns param='max(fpath2, fpath3)'
.meas tran loop_ns param='max(loop2, loop3)'
.meas tran headroom_ns param='tperiod*1e9 - loop_ns'

* PARTS OF THE THIRD PASS
.meas tran vtc3 when v(f_vtc)={vdd/2} rise=3
.meas tran phase3 when v(f_phase)={vdd/2} rise=3
.meas tran vtc_ns param='(vtc3 - in3)*1e9'
.meas tran phase_ns param='(phase3 - vtc3)*1e9'
.meas tran sampler_ns param='(sampler3 - phase3)*1e9'
.meas tran excess_ns param='(excess3 - sampler3)*1e9'

* TRIAL PULSE
* The trial's f is timed from the clock edge, a passed f from its arrival at the phase detector, which
* the loop holds near the edge. trial_late_ns is how much longer the trial's path to the excess
* delay is than the third pass's, and the search's code is that much short of the closed loop's.
.meas tran clock_trial when v(clk)={vddd/2} rise=6
.meas tran phase_trial when v(f_phase)={vdd/2} rise=4
.meas tran sampler_trial when v(f_sampler)={vdd/2} rise=4
.meas tran trial_phase_ns param='(phase_trial - clock_trial)*1e9'
.meas tran trial_path_ns param='(sampler_trial - clock_trial)*1e9'
.meas tran trial_late_ns param='trial_path_ns - phase_ns - sampler_ns'

* EXCESS-DELAY INPUT AT FULL SCALE
* r_sampler rises with the pulse and falls once the sampler has cleared, after f, so r_high_ns is
* the widest pulse and the clear. The loop needs tperiod less fpath_ns of excess delay here.
.meas tran r_rise3 when v(r_sampler)={vdd/2} rise=3
.meas tran r_fall3 when v(r_sampler)={vdd/2} fall=3
.meas tran pulse_ns param='(sampler3 - r_rise3)*1e9'
.meas tran r_high_ns param='(r_fall3 - r_rise3)*1e9'
.end
