excess_delay range, steps and supply current

* SUPPLIES AND CODE LEVELS
vdda vdda 0 {vdd}
vdda_e vdda_e 0 {vdd}
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rlo lo_s lo 500
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 500
rhi hi_s hi 500

* PULSES
* A single pulse for the range instances, and 50 MHz at coarse 1 and fine 64 for the current (about
* 8 ns at typical), which keeps it under the 20 ns period at every corner. As from the sampler, r
* stays high until after f, and clear rises shortly before both fall.
vr r_s 0 pwl(0 0 2n 0 2.1n {vdd} 5.3n {vdd} 5.4n 0)
vf f_s 0 pwl(0 0 4n 0 4.1n {vdd} 5.3n {vdd} 5.4n 0)
vclr clear_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 5.1n 0 5.2n {vdd})
rr r_s r_in 500
rf f_s f_in 500
rclr clear_s clear 500
vr2 r2_s 0 pulse(0 {vdd} 2n 100p 100p 3.2n 20n)
vf2 f2_s 0 pulse(0 {vdd} 4n 100p 100p 1.2n 20n)
vclr2 clear2_s 0 pulse({vdd} 0 1.5n 100p 100p 3.5n 20n)
rr2 r2_s r2_in 500
rf2 f2_s f2_in 500
rclr2 clear2_s clear2 500

* WIDE PULSE AT THE SHORTEST CODE
* Two passes of 5.6 ns, 16 LSB at slow_cold, against an excess delay near 1.2 ns there, so r leaves
* the block before f enters it. The second pass runs on the swapped chains. clear has the sampler's
* pulse between the two phases and rises 0.3 ns before the inputs fall.
vr3 r3_s 0 pwl(0 0 2n 0 2.1n {vdd} 8.9n {vdd} 9n 0 42n 0 42.1n {vdd} 48.9n {vdd} 49n 0)
vf3 f3_s 0 pwl(0 0 7.6n 0 7.7n {vdd} 8.9n {vdd} 9n 0 47.6n 0 47.7n {vdd} 48.9n {vdd} 49n 0)
vclr3 clear3_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 1.5n 0 1.6n {vdd} 1.8n {vdd} 1.9n 0 8.5n 0 8.6n {vdd}
+ 41n {vdd} 41.1n 0 41.5n 0 41.6n {vdd} 41.8n {vdd} 41.9n 0 48.5n 0 48.6n {vdd})
rr3 r3_s r3_in 500
rf3 f3_s f3_in 500
rclr3 clear3_s clear3 500

* BIAS
* One bias cell for each instance, all on vdda, so that i(vdda_e) is the fifth block alone.
xbias_a vdda 0 0 vdda vdda ib_a bias
xbias_b vdda 0 0 vdda vdda ib_b bias
xbias_c vdda 0 0 vdda vdda ib_c bias
xbias_d vdda 0 0 vdda vdda ib_d bias
xbias_e vdda 0 0 vdda vdda ib_e bias
xbias_g vdda 0 0 vdda vdda ib_g bias
xbias_h vdda 0 0 vdda vdda ib_h bias
xbias_i vdda 0 0 vdda vdda ib_i bias

* DEVICES UNDER TEST
*                                  c3 c2 c1 c0 g7 g6 g5 g4 g3 g2 g1 g0
xa vdda 0 ib_a rst 0 clear r_in f_in lo lo lo lo lo lo lo lo lo lo lo lo ra fa excess_delay
xb vdda 0 ib_b rst 0 clear r_in f_in hi hi hi hi hi lo lo lo lo lo lo lo rb fb excess_delay
xc vdda 0 ib_c rst 0 clear r_in f_in hi hi hi hi lo lo lo lo lo lo lo lo rc fc excess_delay
xd vdda 0 ib_d rst 0 clear r_in f_in lo lo lo lo hi lo lo lo lo lo lo lo rd fd excess_delay
xe vdda_e 0 ib_e rst 0 clear2 r2_in f2_in lo lo lo hi lo hi hi lo lo lo lo lo re fe excess_delay
xg vdda 0 ib_g rst 0 clear3 r3_in f3_in lo lo lo lo lo lo lo lo lo lo lo lo rg fg excess_delay
xh vdda 0 ib_h rst 0 clear r_in f_in lo lo lo lo hi hi lo lo lo lo lo lo rh fh excess_delay
xi vdda 0 ib_i rst 0 clear r_in f_in lo lo lo lo lo hi lo lo lo lo lo lo ri fi excess_delay

* LOADS
xla ra 0 0 vdda vdda la sky130_fd_sc_hd__inv_1
xlb rb 0 0 vdda vdda lb sky130_fd_sc_hd__inv_1
xlc rc 0 0 vdda vdda lc sky130_fd_sc_hd__inv_1
xld rd 0 0 vdda vdda ld sky130_fd_sc_hd__inv_1
xle re 0 0 vdda vdda le sky130_fd_sc_hd__inv_1
xlfa fa 0 0 vdda vdda lfa sky130_fd_sc_hd__inv_1
xlfb fb 0 0 vdda vdda lfb sky130_fd_sc_hd__inv_1
xlfc fc 0 0 vdda vdda lfc sky130_fd_sc_hd__inv_1
xlfd fd 0 0 vdda vdda lfd sky130_fd_sc_hd__inv_1
xlfe fe 0 0 vdda vdda lfe sky130_fd_sc_hd__inv_1
xli ri 0 0 vdda vdda li sky130_fd_sc_hd__inv_1
xlfi fi 0 0 vdda vdda lfi sky130_fd_sc_hd__inv_1
xlh rh 0 0 vdda vdda lh sky130_fd_sc_hd__inv_1
xlfh fh 0 0 vdda vdda lfh sky130_fd_sc_hd__inv_1
xlg rg 0 0 vdda vdda lg sky130_fd_sc_hd__inv_1
xlfg fg 0 0 vdda vdda lfg sky130_fd_sc_hd__inv_1
cw_ra ra 0 10f
cw_rb rb 0 10f
cw_rc rc 0 10f
cw_rd rd 0 10f
cw_re re 0 10f
cw_fa fa 0 10f
cw_fb fb 0 10f
cw_fc fc 0 10f
cw_fd fd 0 10f
cw_fe fe 0 10f
cw_rg rg 0 10f
cw_fg fg 0 10f
cw_rh rh 0 10f
cw_fh fh 0 10f
cw_ri ri 0 10f
cw_fi fi 0 10f

* The longest delay reaches about 65 ns at slow_cold on the bias cell's current.
.option klu
.tran 10p 90n 0 50p

* FIGURES
.meas tran t_min trig v(r_in) val={vdd/2} rise=1 targ v(ra) val={vdd/2} rise=1
.meas tran t_max trig v(r_in) val={vdd/2} rise=1 targ v(rb) val={vdd/2} rise=1
.meas tran t_c15 trig v(r_in) val={vdd/2} rise=1 targ v(rc) val={vdd/2} rise=1
.meas tran t_f255 trig v(r_in) val={vdd/2} rise=1 targ v(rd) val={vdd/2} rise=1
.meas tran t_min_f trig v(f_in) val={vdd/2} rise=1 targ v(fa) val={vdd/2} rise=1
.meas tran t_e3 trig v(r2_in) val={vdd/2} rise=3 targ v(re) val={vdd/2} rise=3
.meas tran t_e trig v(r2_in) val={vdd/2} rise=2 targ v(re) val={vdd/2} rise=2
.meas tran t_f128 trig v(r_in) val={vdd/2} rise=1 targ v(rh) val={vdd/2} rise=1
.meas tran t_f127 trig v(r_in) val={vdd/2} rise=1 targ v(ri) val={vdd/2} rise=1
.meas tran w_in1 trig v(r3_in) val={vdd/2} rise=1 targ v(f3_in) val={vdd/2} rise=1
.meas tran w_out1 trig v(rg) val={vdd/2} rise=1 targ v(fg) val={vdd/2} rise=1
.meas tran w_in2 trig v(r3_in) val={vdd/2} rise=2 targ v(f3_in) val={vdd/2} rise=2
.meas tran w_out2 trig v(rg) val={vdd/2} rise=2 targ v(fg) val={vdd/2} rise=2
.meas tran t_rg1 trig v(r3_in) val={vdd/2} rise=1 targ v(rg) val={vdd/2} rise=1
.meas tran t_rg2 trig v(r3_in) val={vdd/2} rise=2 targ v(rg) val={vdd/2} rise=2
.meas tran w_e trig v(re) val={vdd/2} rise=2 targ v(re) val={vdd/2} fall=2
.meas tran i_e avg i(vdda_e) from=20n to=60n
.meas tran min_ns param='t_min*1e9'
.meas tran min_f_ns param='t_min_f*1e9'
.meas tran max_ns param='t_max*1e9'
.meas tran coarse_step_ns param='(t_c15-t_min)/15*1e9'
.meas tran fine_step_ps param='(t_f255-t_min)/255*1e12'
* Printed only, against the line's unit delay from dtc_tdc at each corner (260, 350 and 212 ps)
.meas tran delta_over_fine_step param='(vdd > 1.9 ? 212 : (vdd < 1.7 ? 350 : 260))/fine_step_ps'
.meas tran msb_step_lsb param='(t_f128-t_f127)/((t_f255-t_min)/255)'
.meas tran wide_in_ns param='w_in1*1e9'
.meas tran wide_out_ns param='w_out1*1e9'
.meas tran wide_in_swapped_ns param='w_in2*1e9'
.meas tran wide_out_swapped_ns param='w_out2*1e9'
.meas tran r_gone_ns param='(w_in1-t_rg1)*1e9'
.meas tran r_gone_swapped_ns param='(w_in2-t_rg2)*1e9'
.meas tran mid_ns param='t_e*1e9'
.meas tran mid_swapped_ns param='t_e3*1e9'
.meas tran out_width_ns param='w_e*1e9'
.meas tran i_avg_ua param='-i_e*1e6'
.end
