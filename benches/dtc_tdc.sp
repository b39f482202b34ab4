DTC/TDC pair: delta, r/f offset, busy time, clamps and supply current at 50 MHz
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias ib_line 0 5u

* STIMULUS
* Rail pulses into kit buffers through 500 ohm; r at 10 ns + k x 20 ns, f after the listed widths.
vr r_src 0 pwl(0 0 10.0000n 0 10.1000n {vddd} 12.0000n {vddd} 12.1000n 0 30.0000n 0 30.1000n {vddd} 32.0000n {vddd} 32.1000n 0 50.0000n 0 50.1000n {vddd} 52.0000n {vddd} 52.1000n 0 70.0000n 0 70.1000n {vddd} 72.0000n {vddd} 72.1000n 0 90.0000n 0 90.1000n {vddd} 92.0000n {vddd} 92.1000n 0 110.0000n 0 110.1000n {vddd} 112.0000n {vddd} 112.1000n 0 130.0000n 0 130.1000n {vddd} 132.0000n {vddd} 132.1000n 0 150.0000n 0 150.1000n {vddd} 152.0000n {vddd} 152.1000n 0 170.0000n 0 170.1000n {vddd} 172.0000n {vddd} 172.1000n 0 190.0000n 0 190.1000n {vddd} 192.0000n {vddd} 192.1000n 0)
vf f_src 0 pwl(0 0 11.1000n 0 11.2000n {vddd} 13.1000n {vddd} 13.2000n 0 33.0000n 0 33.1000n {vddd} 35.0000n {vddd} 35.1000n 0 56.2000n 0 56.3000n {vddd} 58.2000n {vddd} 58.3000n 0 72.4000n 0 72.5000n {vddd} 74.4000n {vddd} 74.5000n 0 97.3000n 0 97.4000n {vddd} 99.3000n {vddd} 99.4000n 0 115.0000n 0 115.1000n {vddd} 117.0000n {vddd} 117.1000n 0 142.0000n 0 142.1000n {vddd} 144.0000n {vddd} 144.1000n 0 151.0000n 0 151.1000n {vddd} 153.0000n {vddd} 153.1000n 0 172.6000n 0 172.7000n {vddd} 174.6000n {vddd} 174.7000n 0 194.4000n 0 194.5000n {vddd} 196.4000n {vddd} 196.5000n 0)
vrst rst_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0)
rr r_src r_a 500
rf f_src f_a 500
rrst rst_src rst_a 500
xbuf_r r_a 0 0 vddd vddd r_in sky130_fd_sc_hd__buf_2
xbuf_f f_a 0 0 vddd vddd f_in sky130_fd_sc_hd__buf_2
xbuf_rst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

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

.tran 20p 210n

* MEASUREMENTS
.meas tran win0 trig v(r_in) val={vddd/2} rise=1 td=9.000n targ v(f_in) val={vddd/2} rise=1 td=9.000n
.meas tran wout0 trig v(r_out) val={vdd/2} rise=1 td=9.000n targ v(f_out) val={vdd/2} rise=1 td=9.000n
.meas tran busy0 trig v(r_in) val={vddd/2} rise=1 td=9.000n targ v(r_out) val={vdd/2} fall=1 td=9.000n
.meas tran th0_1 find v(therm1) at=27.000n
.meas tran th0_2 find v(therm2) at=27.000n
.meas tran th0_3 find v(therm3) at=27.000n
.meas tran th0_4 find v(therm4) at=27.000n
.meas tran th0_5 find v(therm5) at=27.000n
.meas tran th0_6 find v(therm6) at=27.000n
.meas tran th0_7 find v(therm7) at=27.000n
.meas tran th0_8 find v(therm8) at=27.000n
.meas tran th0_9 find v(therm9) at=27.000n
.meas tran th0_10 find v(therm10) at=27.000n
.meas tran th0_11 find v(therm11) at=27.000n
.meas tran th0_12 find v(therm12) at=27.000n
.meas tran th0_13 find v(therm13) at=27.000n
.meas tran th0_14 find v(therm14) at=27.000n
.meas tran th0_15 find v(therm15) at=27.000n
.meas tran th0_16 find v(therm16) at=27.000n
.meas tran code0 param='(th0_1>vdd/2?1:0)+(th0_2>vdd/2?1:0)+(th0_3>vdd/2?1:0)+(th0_4>vdd/2?1:0)+(th0_5>vdd/2?1:0)+(th0_6>vdd/2?1:0)+(th0_7>vdd/2?1:0)+(th0_8>vdd/2?1:0)+(th0_9>vdd/2?1:0)+(th0_10>vdd/2?1:0)+(th0_11>vdd/2?1:0)+(th0_12>vdd/2?1:0)+(th0_13>vdd/2?1:0)+(th0_14>vdd/2?1:0)+(th0_15>vdd/2?1:0)+(th0_16>vdd/2?1:0)'
.meas tran win1 trig v(r_in) val={vddd/2} rise=1 td=29.000n targ v(f_in) val={vddd/2} rise=1 td=29.000n
.meas tran wout1 trig v(r_out) val={vdd/2} rise=1 td=29.000n targ v(f_out) val={vdd/2} rise=1 td=29.000n
.meas tran busy1 trig v(r_in) val={vddd/2} rise=1 td=29.000n targ v(r_out) val={vdd/2} fall=1 td=29.000n
.meas tran th1_1 find v(therm1) at=47.000n
.meas tran th1_2 find v(therm2) at=47.000n
.meas tran th1_3 find v(therm3) at=47.000n
.meas tran th1_4 find v(therm4) at=47.000n
.meas tran th1_5 find v(therm5) at=47.000n
.meas tran th1_6 find v(therm6) at=47.000n
.meas tran th1_7 find v(therm7) at=47.000n
.meas tran th1_8 find v(therm8) at=47.000n
.meas tran th1_9 find v(therm9) at=47.000n
.meas tran th1_10 find v(therm10) at=47.000n
.meas tran th1_11 find v(therm11) at=47.000n
.meas tran th1_12 find v(therm12) at=47.000n
.meas tran th1_13 find v(therm13) at=47.000n
.meas tran th1_14 find v(therm14) at=47.000n
.meas tran th1_15 find v(therm15) at=47.000n
.meas tran th1_16 find v(therm16) at=47.000n
.meas tran code1 param='(th1_1>vdd/2?1:0)+(th1_2>vdd/2?1:0)+(th1_3>vdd/2?1:0)+(th1_4>vdd/2?1:0)+(th1_5>vdd/2?1:0)+(th1_6>vdd/2?1:0)+(th1_7>vdd/2?1:0)+(th1_8>vdd/2?1:0)+(th1_9>vdd/2?1:0)+(th1_10>vdd/2?1:0)+(th1_11>vdd/2?1:0)+(th1_12>vdd/2?1:0)+(th1_13>vdd/2?1:0)+(th1_14>vdd/2?1:0)+(th1_15>vdd/2?1:0)+(th1_16>vdd/2?1:0)'
.meas tran win2 trig v(r_in) val={vddd/2} rise=1 td=49.000n targ v(f_in) val={vddd/2} rise=1 td=49.000n
.meas tran wout2 trig v(r_out) val={vdd/2} rise=1 td=49.000n targ v(f_out) val={vdd/2} rise=1 td=49.000n
.meas tran busy2 trig v(r_in) val={vddd/2} rise=1 td=49.000n targ v(r_out) val={vdd/2} fall=1 td=49.000n
.meas tran th2_1 find v(therm1) at=67.000n
.meas tran th2_2 find v(therm2) at=67.000n
.meas tran th2_3 find v(therm3) at=67.000n
.meas tran th2_4 find v(therm4) at=67.000n
.meas tran th2_5 find v(therm5) at=67.000n
.meas tran th2_6 find v(therm6) at=67.000n
.meas tran th2_7 find v(therm7) at=67.000n
.meas tran th2_8 find v(therm8) at=67.000n
.meas tran th2_9 find v(therm9) at=67.000n
.meas tran th2_10 find v(therm10) at=67.000n
.meas tran th2_11 find v(therm11) at=67.000n
.meas tran th2_12 find v(therm12) at=67.000n
.meas tran th2_13 find v(therm13) at=67.000n
.meas tran th2_14 find v(therm14) at=67.000n
.meas tran th2_15 find v(therm15) at=67.000n
.meas tran th2_16 find v(therm16) at=67.000n
.meas tran code2 param='(th2_1>vdd/2?1:0)+(th2_2>vdd/2?1:0)+(th2_3>vdd/2?1:0)+(th2_4>vdd/2?1:0)+(th2_5>vdd/2?1:0)+(th2_6>vdd/2?1:0)+(th2_7>vdd/2?1:0)+(th2_8>vdd/2?1:0)+(th2_9>vdd/2?1:0)+(th2_10>vdd/2?1:0)+(th2_11>vdd/2?1:0)+(th2_12>vdd/2?1:0)+(th2_13>vdd/2?1:0)+(th2_14>vdd/2?1:0)+(th2_15>vdd/2?1:0)+(th2_16>vdd/2?1:0)'
.meas tran win3 trig v(r_in) val={vddd/2} rise=1 td=69.000n targ v(f_in) val={vddd/2} rise=1 td=69.000n
.meas tran wout3 trig v(r_out) val={vdd/2} rise=1 td=69.000n targ v(f_out) val={vdd/2} rise=1 td=69.000n
.meas tran busy3 trig v(r_in) val={vddd/2} rise=1 td=69.000n targ v(r_out) val={vdd/2} fall=1 td=69.000n
.meas tran th3_1 find v(therm1) at=87.000n
.meas tran th3_2 find v(therm2) at=87.000n
.meas tran th3_3 find v(therm3) at=87.000n
.meas tran th3_4 find v(therm4) at=87.000n
.meas tran th3_5 find v(therm5) at=87.000n
.meas tran th3_6 find v(therm6) at=87.000n
.meas tran th3_7 find v(therm7) at=87.000n
.meas tran th3_8 find v(therm8) at=87.000n
.meas tran th3_9 find v(therm9) at=87.000n
.meas tran th3_10 find v(therm10) at=87.000n
.meas tran th3_11 find v(therm11) at=87.000n
.meas tran th3_12 find v(therm12) at=87.000n
.meas tran th3_13 find v(therm13) at=87.000n
.meas tran th3_14 find v(therm14) at=87.000n
.meas tran th3_15 find v(therm15) at=87.000n
.meas tran th3_16 find v(therm16) at=87.000n
.meas tran code3 param='(th3_1>vdd/2?1:0)+(th3_2>vdd/2?1:0)+(th3_3>vdd/2?1:0)+(th3_4>vdd/2?1:0)+(th3_5>vdd/2?1:0)+(th3_6>vdd/2?1:0)+(th3_7>vdd/2?1:0)+(th3_8>vdd/2?1:0)+(th3_9>vdd/2?1:0)+(th3_10>vdd/2?1:0)+(th3_11>vdd/2?1:0)+(th3_12>vdd/2?1:0)+(th3_13>vdd/2?1:0)+(th3_14>vdd/2?1:0)+(th3_15>vdd/2?1:0)+(th3_16>vdd/2?1:0)'
.meas tran win4 trig v(r_in) val={vddd/2} rise=1 td=89.000n targ v(f_in) val={vddd/2} rise=1 td=89.000n
.meas tran wout4 trig v(r_out) val={vdd/2} rise=1 td=89.000n targ v(f_out) val={vdd/2} rise=1 td=89.000n
.meas tran busy4 trig v(r_in) val={vddd/2} rise=1 td=89.000n targ v(r_out) val={vdd/2} fall=1 td=89.000n
.meas tran th4_1 find v(therm1) at=107.000n
.meas tran th4_2 find v(therm2) at=107.000n
.meas tran th4_3 find v(therm3) at=107.000n
.meas tran th4_4 find v(therm4) at=107.000n
.meas tran th4_5 find v(therm5) at=107.000n
.meas tran th4_6 find v(therm6) at=107.000n
.meas tran th4_7 find v(therm7) at=107.000n
.meas tran th4_8 find v(therm8) at=107.000n
.meas tran th4_9 find v(therm9) at=107.000n
.meas tran th4_10 find v(therm10) at=107.000n
.meas tran th4_11 find v(therm11) at=107.000n
.meas tran th4_12 find v(therm12) at=107.000n
.meas tran th4_13 find v(therm13) at=107.000n
.meas tran th4_14 find v(therm14) at=107.000n
.meas tran th4_15 find v(therm15) at=107.000n
.meas tran th4_16 find v(therm16) at=107.000n
.meas tran code4 param='(th4_1>vdd/2?1:0)+(th4_2>vdd/2?1:0)+(th4_3>vdd/2?1:0)+(th4_4>vdd/2?1:0)+(th4_5>vdd/2?1:0)+(th4_6>vdd/2?1:0)+(th4_7>vdd/2?1:0)+(th4_8>vdd/2?1:0)+(th4_9>vdd/2?1:0)+(th4_10>vdd/2?1:0)+(th4_11>vdd/2?1:0)+(th4_12>vdd/2?1:0)+(th4_13>vdd/2?1:0)+(th4_14>vdd/2?1:0)+(th4_15>vdd/2?1:0)+(th4_16>vdd/2?1:0)'
.meas tran win5 trig v(r_in) val={vddd/2} rise=1 td=109.000n targ v(f_in) val={vddd/2} rise=1 td=109.000n
.meas tran wout5 trig v(r_out) val={vdd/2} rise=1 td=109.000n targ v(f_out) val={vdd/2} rise=1 td=109.000n
.meas tran busy5 trig v(r_in) val={vddd/2} rise=1 td=109.000n targ v(r_out) val={vdd/2} fall=1 td=109.000n
.meas tran th5_1 find v(therm1) at=127.000n
.meas tran th5_2 find v(therm2) at=127.000n
.meas tran th5_3 find v(therm3) at=127.000n
.meas tran th5_4 find v(therm4) at=127.000n
.meas tran th5_5 find v(therm5) at=127.000n
.meas tran th5_6 find v(therm6) at=127.000n
.meas tran th5_7 find v(therm7) at=127.000n
.meas tran th5_8 find v(therm8) at=127.000n
.meas tran th5_9 find v(therm9) at=127.000n
.meas tran th5_10 find v(therm10) at=127.000n
.meas tran th5_11 find v(therm11) at=127.000n
.meas tran th5_12 find v(therm12) at=127.000n
.meas tran th5_13 find v(therm13) at=127.000n
.meas tran th5_14 find v(therm14) at=127.000n
.meas tran th5_15 find v(therm15) at=127.000n
.meas tran th5_16 find v(therm16) at=127.000n
.meas tran code5 param='(th5_1>vdd/2?1:0)+(th5_2>vdd/2?1:0)+(th5_3>vdd/2?1:0)+(th5_4>vdd/2?1:0)+(th5_5>vdd/2?1:0)+(th5_6>vdd/2?1:0)+(th5_7>vdd/2?1:0)+(th5_8>vdd/2?1:0)+(th5_9>vdd/2?1:0)+(th5_10>vdd/2?1:0)+(th5_11>vdd/2?1:0)+(th5_12>vdd/2?1:0)+(th5_13>vdd/2?1:0)+(th5_14>vdd/2?1:0)+(th5_15>vdd/2?1:0)+(th5_16>vdd/2?1:0)'
.meas tran win6 trig v(r_in) val={vddd/2} rise=1 td=129.000n targ v(f_in) val={vddd/2} rise=1 td=129.000n
.meas tran wout6 trig v(r_out) val={vdd/2} rise=1 td=129.000n targ v(f_out) val={vdd/2} rise=1 td=129.000n
.meas tran busy6 trig v(r_in) val={vddd/2} rise=1 td=129.000n targ v(r_out) val={vdd/2} fall=1 td=129.000n
.meas tran th6_1 find v(therm1) at=147.000n
.meas tran th6_2 find v(therm2) at=147.000n
.meas tran th6_3 find v(therm3) at=147.000n
.meas tran th6_4 find v(therm4) at=147.000n
.meas tran th6_5 find v(therm5) at=147.000n
.meas tran th6_6 find v(therm6) at=147.000n
.meas tran th6_7 find v(therm7) at=147.000n
.meas tran th6_8 find v(therm8) at=147.000n
.meas tran th6_9 find v(therm9) at=147.000n
.meas tran th6_10 find v(therm10) at=147.000n
.meas tran th6_11 find v(therm11) at=147.000n
.meas tran th6_12 find v(therm12) at=147.000n
.meas tran th6_13 find v(therm13) at=147.000n
.meas tran th6_14 find v(therm14) at=147.000n
.meas tran th6_15 find v(therm15) at=147.000n
.meas tran th6_16 find v(therm16) at=147.000n
.meas tran code6 param='(th6_1>vdd/2?1:0)+(th6_2>vdd/2?1:0)+(th6_3>vdd/2?1:0)+(th6_4>vdd/2?1:0)+(th6_5>vdd/2?1:0)+(th6_6>vdd/2?1:0)+(th6_7>vdd/2?1:0)+(th6_8>vdd/2?1:0)+(th6_9>vdd/2?1:0)+(th6_10>vdd/2?1:0)+(th6_11>vdd/2?1:0)+(th6_12>vdd/2?1:0)+(th6_13>vdd/2?1:0)+(th6_14>vdd/2?1:0)+(th6_15>vdd/2?1:0)+(th6_16>vdd/2?1:0)'
.meas tran win7 trig v(r_in) val={vddd/2} rise=1 td=149.000n targ v(f_in) val={vddd/2} rise=1 td=149.000n
.meas tran wout7 trig v(r_out) val={vdd/2} rise=1 td=149.000n targ v(f_out) val={vdd/2} rise=1 td=149.000n
.meas tran busy7 trig v(r_in) val={vddd/2} rise=1 td=149.000n targ v(r_out) val={vdd/2} fall=1 td=149.000n
.meas tran th7_1 find v(therm1) at=167.000n
.meas tran th7_2 find v(therm2) at=167.000n
.meas tran th7_3 find v(therm3) at=167.000n
.meas tran th7_4 find v(therm4) at=167.000n
.meas tran th7_5 find v(therm5) at=167.000n
.meas tran th7_6 find v(therm6) at=167.000n
.meas tran th7_7 find v(therm7) at=167.000n
.meas tran th7_8 find v(therm8) at=167.000n
.meas tran th7_9 find v(therm9) at=167.000n
.meas tran th7_10 find v(therm10) at=167.000n
.meas tran th7_11 find v(therm11) at=167.000n
.meas tran th7_12 find v(therm12) at=167.000n
.meas tran th7_13 find v(therm13) at=167.000n
.meas tran th7_14 find v(therm14) at=167.000n
.meas tran th7_15 find v(therm15) at=167.000n
.meas tran th7_16 find v(therm16) at=167.000n
.meas tran code7 param='(th7_1>vdd/2?1:0)+(th7_2>vdd/2?1:0)+(th7_3>vdd/2?1:0)+(th7_4>vdd/2?1:0)+(th7_5>vdd/2?1:0)+(th7_6>vdd/2?1:0)+(th7_7>vdd/2?1:0)+(th7_8>vdd/2?1:0)+(th7_9>vdd/2?1:0)+(th7_10>vdd/2?1:0)+(th7_11>vdd/2?1:0)+(th7_12>vdd/2?1:0)+(th7_13>vdd/2?1:0)+(th7_14>vdd/2?1:0)+(th7_15>vdd/2?1:0)+(th7_16>vdd/2?1:0)'
.meas tran win8 trig v(r_in) val={vddd/2} rise=1 td=169.000n targ v(f_in) val={vddd/2} rise=1 td=169.000n
.meas tran wout8 trig v(r_out) val={vdd/2} rise=1 td=169.000n targ v(f_out) val={vdd/2} rise=1 td=169.000n
.meas tran busy8 trig v(r_in) val={vddd/2} rise=1 td=169.000n targ v(r_out) val={vdd/2} fall=1 td=169.000n
.meas tran th8_1 find v(therm1) at=187.000n
.meas tran th8_2 find v(therm2) at=187.000n
.meas tran th8_3 find v(therm3) at=187.000n
.meas tran th8_4 find v(therm4) at=187.000n
.meas tran th8_5 find v(therm5) at=187.000n
.meas tran th8_6 find v(therm6) at=187.000n
.meas tran th8_7 find v(therm7) at=187.000n
.meas tran th8_8 find v(therm8) at=187.000n
.meas tran th8_9 find v(therm9) at=187.000n
.meas tran th8_10 find v(therm10) at=187.000n
.meas tran th8_11 find v(therm11) at=187.000n
.meas tran th8_12 find v(therm12) at=187.000n
.meas tran th8_13 find v(therm13) at=187.000n
.meas tran th8_14 find v(therm14) at=187.000n
.meas tran th8_15 find v(therm15) at=187.000n
.meas tran th8_16 find v(therm16) at=187.000n
.meas tran code8 param='(th8_1>vdd/2?1:0)+(th8_2>vdd/2?1:0)+(th8_3>vdd/2?1:0)+(th8_4>vdd/2?1:0)+(th8_5>vdd/2?1:0)+(th8_6>vdd/2?1:0)+(th8_7>vdd/2?1:0)+(th8_8>vdd/2?1:0)+(th8_9>vdd/2?1:0)+(th8_10>vdd/2?1:0)+(th8_11>vdd/2?1:0)+(th8_12>vdd/2?1:0)+(th8_13>vdd/2?1:0)+(th8_14>vdd/2?1:0)+(th8_15>vdd/2?1:0)+(th8_16>vdd/2?1:0)'
.meas tran win9 trig v(r_in) val={vddd/2} rise=1 td=189.000n targ v(f_in) val={vddd/2} rise=1 td=189.000n
.meas tran wout9 trig v(r_out) val={vdd/2} rise=1 td=189.000n targ v(f_out) val={vdd/2} rise=1 td=189.000n
.meas tran busy9 trig v(r_in) val={vddd/2} rise=1 td=189.000n targ v(r_out) val={vdd/2} fall=1 td=189.000n
.meas tran th9_1 find v(therm1) at=207.000n
.meas tran th9_2 find v(therm2) at=207.000n
.meas tran th9_3 find v(therm3) at=207.000n
.meas tran th9_4 find v(therm4) at=207.000n
.meas tran th9_5 find v(therm5) at=207.000n
.meas tran th9_6 find v(therm6) at=207.000n
.meas tran th9_7 find v(therm7) at=207.000n
.meas tran th9_8 find v(therm8) at=207.000n
.meas tran th9_9 find v(therm9) at=207.000n
.meas tran th9_10 find v(therm10) at=207.000n
.meas tran th9_11 find v(therm11) at=207.000n
.meas tran th9_12 find v(therm12) at=207.000n
.meas tran th9_13 find v(therm13) at=207.000n
.meas tran th9_14 find v(therm14) at=207.000n
.meas tran th9_15 find v(therm15) at=207.000n
.meas tran th9_16 find v(therm16) at=207.000n
.meas tran code9 param='(th9_1>vdd/2?1:0)+(th9_2>vdd/2?1:0)+(th9_3>vdd/2?1:0)+(th9_4>vdd/2?1:0)+(th9_5>vdd/2?1:0)+(th9_6>vdd/2?1:0)+(th9_7>vdd/2?1:0)+(th9_8>vdd/2?1:0)+(th9_9>vdd/2?1:0)+(th9_10>vdd/2?1:0)+(th9_11>vdd/2?1:0)+(th9_12>vdd/2?1:0)+(th9_13>vdd/2?1:0)+(th9_14>vdd/2?1:0)+(th9_15>vdd/2?1:0)+(th9_16>vdd/2?1:0)'
.meas tran line16 trig v(tap0) val={vdd/2} rise=1 td=149.000n targ v(tap16) val={vdd/2} rise=1 td=149.000n
.meas tran delta param='line16/16'
.meas tran delta_ps param='delta*1e12'
.meas tran ok1 param='(wout1 > 0.5*delta && wout1 < 15.5*delta) ? 1 : 0'
.meas tran off1 param='win1 - code0*delta - wout1'
.meas tran ok2 param='(wout2 > 0.5*delta && wout2 < 15.5*delta) ? 1 : 0'
.meas tran off2 param='win2 - code1*delta - wout2'
.meas tran ok3 param='(wout3 > 0.5*delta && wout3 < 15.5*delta) ? 1 : 0'
.meas tran off3 param='win3 - code2*delta - wout3'
.meas tran ok4 param='(wout4 > 0.5*delta && wout4 < 15.5*delta) ? 1 : 0'
.meas tran off4 param='win4 - code3*delta - wout4'
.meas tran ok5 param='(wout5 > 0.5*delta && wout5 < 15.5*delta) ? 1 : 0'
.meas tran off5 param='win5 - code4*delta - wout5'
.meas tran ok8 param='(wout8 > 0.5*delta && wout8 < 15.5*delta) ? 1 : 0'
.meas tran off8 param='win8 - code7*delta - wout8'
.meas tran ok9 param='(wout9 > 0.5*delta && wout9 < 15.5*delta) ? 1 : 0'
.meas tran off9 param='win9 - code8*delta - wout9'
.meas tran used param='ok1+ok2+ok3+ok4+ok5+ok8+ok9'
.meas tran offset_ps param='1e12*(ok1*off1+ok2*off2+ok3*off3+ok4*off4+ok5*off5+ok8*off8+ok9*off9)/max(used,1)'
.meas tran busy_ns param='1e9*max(max(max(busy0,busy1),max(busy2,busy3)),max(max(busy4,busy5),max(max(busy6,busy7),max(busy8,busy9))))'
.meas tran clamp_errors param='(abs(code6 - 16) > 0.5 ? 1 : 0) + (wout6 < 16.5*delta || wout6 > 22*delta ? 1 : 0) + (code7 > 0.5 ? 1 : 0) + (wout7 < 0 || wout7 > delta ? 1 : 0) + (abs(code8 - floor(wout8/delta)) > 0.5 ? 1 : 0)'
.meas tran iavg avg i(vdda) from=10n to=210n
.meas tran i_avg_ua param='-iavg*1e6'
.end
