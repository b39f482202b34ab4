phase_detector window, skew and extra-edge flag

* SUPPLIES
vdda vdda 0 {vdd}
vdda_m50 vdda_m50 0 {vdd} $ the -50 ps case alone, for its supply current
vddd vddd 0 {vddd}
vrst rst_s 0 pwl(0 {vddd} 4n {vddd} 4.1n 0)
rrst rst_s rst 500
vlo lo 0 0

* STIMULUS
* Clock edges rise at 10, 30 and 50 ns. Each window instance gets f at its own
* offset from the clock, and r 3 ns before f; all pass through kit buffers.
.param t0=10n
.subckt source out vddd delay=0 width=1n
v1 in 0 pulse(0 {vddd} {delay} 100p 100p {width} 20n)
xb in 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends source
.subckt pd_case vdda vddd rst acq r_out f_out lead lag extra offset=0
xc clk vddd source delay={t0} width=10n
xr r_in vddd source delay={t0+offset-3n}
xf f_in vddd source delay={t0+offset}
xd vdda 0 rst clk acq r_in f_in r_out f_out lead lag extra phase_detector
* The loads sit on vddd, which equals vdda at every corner, so a case's vdda feeds its detector alone.
xl1 r_out 0 0 vddd vddd n1 sky130_fd_sc_hd__inv_1
xl2 f_out 0 0 vddd vddd n2 sky130_fd_sc_hd__inv_1
xl3 lead 0 0 vddd vddd n3 sky130_fd_sc_hd__inv_1
xl4 lag 0 0 vddd vddd n4 sky130_fd_sc_hd__inv_1
xl5 extra 0 0 vddd vddd n5 sky130_fd_sc_hd__inv_1
cw_1 r_out 0 10f
cw_2 f_out 0 10f
cw_3 lead 0 10f
cw_4 lag 0 10f
cw_5 extra 0 10f
.ends pd_case

* WINDOW INSTANCES
xm500 vdda vddd rst lo r1 f1 lead_m500 lag_m500 x_m500 pd_case offset=-500p
xm150 vdda vddd rst lo r2 f2 lead_m150 lag_m150 x_m150 pd_case offset=-150p
xm50 vdda_m50 vddd rst lo r3 f3 lead_m50 lag_m50 x_m50 pd_case offset=-50p
xp50 vdda vddd rst lo r4 f4 lead_p50 lag_p50 x_p50 pd_case offset=50p
xp150 vdda vddd rst lo r5 f5 lead_p150 lag_p150 x_p150 pd_case offset=150p
xp500 vdda vddd rst lo r6 f6 lead_p500 lag_p500 x_p500 pd_case offset=500p

* DOUBLE EDGE
* A second f edge 2 ns after the first, before the clock falls
xdc dclk vddd source delay={t0} width=10n
xdr dr vddd source delay={t0-3n}
xdf1 df1 vddd source delay={t0}
xdf2 df2 vddd source delay={t0+2n}
xdo df1 df2 0 0 vddd vddd df sky130_fd_sc_hd__or2_1
xdd vdda 0 rst dclk lo dr df dro dfo dlead dlag dextra phase_detector
cw_d1 dro 0 10f
cw_d2 dfo 0 10f
cw_d3 dextra 0 10f

* ACQUISITION
* acq rises at 33 ns while the clock is high; the first injected pulse is due at 50 ns
vacq acq_s 0 pwl(0 0 33n 0 33.1n {vddd})
racq acq_s acq 500
xacq vdda vddd rst acq ra fa alead alag aextra pd_case offset=0

.option klu
.tran 20p 62n

* FIGURES
.meas tran lead_1 find v(lead_m500) at=59n
.meas tran lag_1 find v(lag_m500) at=59n
.meas tran lead_2 find v(lead_m150) at=59n
.meas tran lag_2 find v(lag_m150) at=59n
.meas tran lead_3 find v(lead_m50) at=59n
.meas tran lag_3 find v(lag_m50) at=59n
.meas tran lead_4 find v(lead_p50) at=59n
.meas tran lag_4 find v(lag_p50) at=59n
.meas tran lead_5 find v(lead_p150) at=59n
.meas tran lag_5 find v(lag_p150) at=59n
.meas tran lead_6 find v(lead_p500) at=59n
.meas tran lag_6 find v(lag_p500) at=59n
.meas tran lead_7 find v(lead_m150) at=39n
.meas tran lag_7 find v(lag_p150) at=39n
.meas tran window_errors param='(lead_1<vdd/2)+(lag_1>vdd/2)+(lead_2<vdd/2)+(lag_2>vdd/2)+(lead_3>vdd/2)+(lag_3>vdd/2)+(lead_4>vdd/2)+(lag_4>vdd/2)+(lead_5>vdd/2)+(lag_5<vdd/2)+(lead_6>vdd/2)+(lag_6<vdd/2)+(lead_7<vdd/2)+(lag_7<vdd/2)'
.meas tran x_1 find v(x_m500) at=60n
.meas tran x_2 find v(x_m150) at=60n
.meas tran x_3 find v(x_m50) at=60n
.meas tran x_4 find v(x_p50) at=60n
.meas tran x_5 find v(x_p150) at=60n
.meas tran x_6 find v(x_p500) at=60n
.meas tran x_d find v(dextra) at=60n
.meas tran extra_errors param='(x_1>vdd/2)+(x_2>vdd/2)+(x_3>vdd/2)+(x_4>vdd/2)+(x_5>vdd/2)+(x_6>vdd/2)+(x_d<vdd/2)'
.meas tran t_ri trig v(xp500.r_in) val={vdd/2} rise=2 targ v(r6) val={vdd/2} rise=2
.meas tran t_fi trig v(xp500.f_in) val={vdd/2} rise=2 targ v(f6) val={vdd/2} rise=2
.meas tran pass_skew_ps param='(t_fi-t_ri)*1e12'
.meas tran t_inj trig v(ra) val={vdd/2} rise=3 targ v(fa) val={vdd/2} rise=3
.meas tran inject_skew_ps param='t_inj*1e12'
.meas tran t_injw trig v(ra) val={vdd/2} rise=3 targ v(ra) val={vdd/2} fall=3
.meas tran inject_width_ns param='t_injw*1e9'

* SUPPLY CURRENT at 50 MHz, two whole periods with r and f in each
.meas tran i_m50 avg i(vdda_m50) from=20n to=60n
.meas tran i_phase_ua param='-i_m50*1e6'
.end
