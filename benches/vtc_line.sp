vtc and delay line on one bias cell: full scale against vdda and the f crossing under line activity

* SUPPLIES
vdda vdda 0 {vdd}
vlo lo_src 0 0
rlo lo_src lo 500

* STIMULUS
* r and f start together every 20 ns. vin sits at 4 LSB for the first two conversions and at 15 LSB
* for the third, and is changed 10 ns before that start.
.param vin_low={0.15 + 4/16*0.222*vdd} vin_high={0.15 + 15/16*0.222*vdd}
vstart start_src 0 pulse(0 {vdd} 5n 100p 100p 2n 20n)
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst_drv 500
xbrst rst_drv 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
vvin vin_src 0 pwl(0 {vin_low} 35n {vin_low} 35.1n {vin_high})
vvref vref_src 0 0.15

* LINE LAUNCH
* The active copy launches one edge into its line 0.2 ns before the third start, so that the front
* dummies and all 16 units switch while the f ramp runs at every corner. The quiet copy holds its line.
vline line_src 0 pwl(0 0 44.8n 0 44.9n {vdd})

* ACTIVE COPY
* The excess-delay branch of each bias cell ends in a diode like the excess delay's input.
xbias_a vdda 0 lo ib_ramp_a ib_line_a ib_ed_a bias
xed_load_a ib_ed_a ib_ed_a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rr_a start_src r_drv_a 500
rf_a start_src f_drv_a 500
xbr_a r_drv_a 0 0 vdda vdda r_in_a sky130_fd_sc_hd__buf_4
xbf_a f_drv_a 0 0 vdda vdda f_in_a sky130_fd_sc_hd__buf_4
rvin_a vin_src vin_a 200
rvref_a vref_src vref_a 200
xvtc_a vdda 0 ib_ramp_a rst lo r_in_a f_in_a vin_a vref_a r_out_a f_out_a vtc
xlr_a r_out_a 0 0 vdda vdda r_load_a sky130_fd_sc_hd__inv_1
xlf_a f_out_a 0 0 vdda vdda f_load_a sky130_fd_sc_hd__inv_1
cw_r_a r_out_a 0 10f $ wire estimate
cw_f_a f_out_a 0 10f $ wire estimate
rline_a line_src line_drv_a 500
xbline_a line_drv_a 0 0 vdda vdda line_in_a sky130_fd_sc_hd__buf_2
xline_a vdda 0 ib_line_a rst lo lo line_in_a tap0_a tap1_a tap2_a tap3_a tap4_a tap5_a tap6_a tap7_a tap8_a tap9_a tap10_a tap11_a tap12_a tap13_a tap14_a tap15_a tap16_a
+ line_end_a lo replica_out_a delay_array
* Each tap carries a kit inv_2, about the gate load of a sampler flop and its select stack.
xload_tap0_a tap0_a 0 0 vdda vdda tap_load0_a sky130_fd_sc_hd__inv_2
xload_tap1_a tap1_a 0 0 vdda vdda tap_load1_a sky130_fd_sc_hd__inv_2
xload_tap2_a tap2_a 0 0 vdda vdda tap_load2_a sky130_fd_sc_hd__inv_2
xload_tap3_a tap3_a 0 0 vdda vdda tap_load3_a sky130_fd_sc_hd__inv_2
xload_tap4_a tap4_a 0 0 vdda vdda tap_load4_a sky130_fd_sc_hd__inv_2
xload_tap5_a tap5_a 0 0 vdda vdda tap_load5_a sky130_fd_sc_hd__inv_2
xload_tap6_a tap6_a 0 0 vdda vdda tap_load6_a sky130_fd_sc_hd__inv_2
xload_tap7_a tap7_a 0 0 vdda vdda tap_load7_a sky130_fd_sc_hd__inv_2
xload_tap8_a tap8_a 0 0 vdda vdda tap_load8_a sky130_fd_sc_hd__inv_2
xload_tap9_a tap9_a 0 0 vdda vdda tap_load9_a sky130_fd_sc_hd__inv_2
xload_tap10_a tap10_a 0 0 vdda vdda tap_load10_a sky130_fd_sc_hd__inv_2
xload_tap11_a tap11_a 0 0 vdda vdda tap_load11_a sky130_fd_sc_hd__inv_2
xload_tap12_a tap12_a 0 0 vdda vdda tap_load12_a sky130_fd_sc_hd__inv_2
xload_tap13_a tap13_a 0 0 vdda vdda tap_load13_a sky130_fd_sc_hd__inv_2
xload_tap14_a tap14_a 0 0 vdda vdda tap_load14_a sky130_fd_sc_hd__inv_2
xload_tap15_a tap15_a 0 0 vdda vdda tap_load15_a sky130_fd_sc_hd__inv_2
xload_tap16_a tap16_a 0 0 vdda vdda tap_load16_a sky130_fd_sc_hd__inv_2
xload_end_a line_end_a 0 0 vdda vdda end_load_a sky130_fd_sc_hd__inv_2
xload_rep_a replica_out_a 0 0 vdda vdda rep_load_a sky130_fd_sc_hd__inv_2

* QUIET COPY
xbias_q vdda 0 lo ib_ramp_q ib_line_q ib_ed_q bias
xed_load_q ib_ed_q ib_ed_q vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rr_q start_src r_drv_q 500
rf_q start_src f_drv_q 500
xbr_q r_drv_q 0 0 vdda vdda r_in_q sky130_fd_sc_hd__buf_4
xbf_q f_drv_q 0 0 vdda vdda f_in_q sky130_fd_sc_hd__buf_4
rvin_q vin_src vin_q 200
rvref_q vref_src vref_q 200
xvtc_q vdda 0 ib_ramp_q rst lo r_in_q f_in_q vin_q vref_q r_out_q f_out_q vtc
xlr_q r_out_q 0 0 vdda vdda r_load_q sky130_fd_sc_hd__inv_1
xlf_q f_out_q 0 0 vdda vdda f_load_q sky130_fd_sc_hd__inv_1
cw_r_q r_out_q 0 10f $ wire estimate
cw_f_q f_out_q 0 10f $ wire estimate
rline_q lo line_drv_q 500
xbline_q line_drv_q 0 0 vdda vdda line_in_q sky130_fd_sc_hd__buf_2
xline_q vdda 0 ib_line_q rst lo lo line_in_q tap0_q tap1_q tap2_q tap3_q tap4_q tap5_q tap6_q tap7_q tap8_q tap9_q tap10_q tap11_q tap12_q tap13_q tap14_q tap15_q tap16_q
+ line_end_q lo replica_out_q delay_array
* Each tap carries a kit inv_2, about the gate load of a sampler flop and its select stack.
xload_tap0_q tap0_q 0 0 vdda vdda tap_load0_q sky130_fd_sc_hd__inv_2
xload_tap1_q tap1_q 0 0 vdda vdda tap_load1_q sky130_fd_sc_hd__inv_2
xload_tap2_q tap2_q 0 0 vdda vdda tap_load2_q sky130_fd_sc_hd__inv_2
xload_tap3_q tap3_q 0 0 vdda vdda tap_load3_q sky130_fd_sc_hd__inv_2
xload_tap4_q tap4_q 0 0 vdda vdda tap_load4_q sky130_fd_sc_hd__inv_2
xload_tap5_q tap5_q 0 0 vdda vdda tap_load5_q sky130_fd_sc_hd__inv_2
xload_tap6_q tap6_q 0 0 vdda vdda tap_load6_q sky130_fd_sc_hd__inv_2
xload_tap7_q tap7_q 0 0 vdda vdda tap_load7_q sky130_fd_sc_hd__inv_2
xload_tap8_q tap8_q 0 0 vdda vdda tap_load8_q sky130_fd_sc_hd__inv_2
xload_tap9_q tap9_q 0 0 vdda vdda tap_load9_q sky130_fd_sc_hd__inv_2
xload_tap10_q tap10_q 0 0 vdda vdda tap_load10_q sky130_fd_sc_hd__inv_2
xload_tap11_q tap11_q 0 0 vdda vdda tap_load11_q sky130_fd_sc_hd__inv_2
xload_tap12_q tap12_q 0 0 vdda vdda tap_load12_q sky130_fd_sc_hd__inv_2
xload_tap13_q tap13_q 0 0 vdda vdda tap_load13_q sky130_fd_sc_hd__inv_2
xload_tap14_q tap14_q 0 0 vdda vdda tap_load14_q sky130_fd_sc_hd__inv_2
xload_tap15_q tap15_q 0 0 vdda vdda tap_load15_q sky130_fd_sc_hd__inv_2
xload_tap16_q tap16_q 0 0 vdda vdda tap_load16_q sky130_fd_sc_hd__inv_2
xload_end_q line_end_q 0 0 vdda vdda end_load_q sky130_fd_sc_hd__inv_2
xload_rep_q replica_out_q 0 0 vdda vdda rep_load_q sky130_fd_sc_hd__inv_2

.option method=gear reltol=1e-4 klu
.tran 5p 64n 0 50p

* FIGURES
.csparam vdd_c={vdd}
.csparam vin_low_c={vin_low}
.csparam vin_high_c={vin_high}
.save v(r_out_a) v(f_out_a) v(r_out_q) v(f_out_q) v(tap0_a) v(tap16_a) v(f_in_a)
.save v(ib_line_a) v(ib_line_q) v(xvtc_a.vbp) v(xvtc_q.vbp)
.control
run
let half = vdd_c / 2

* unit delay over the 16 units of the active line
meas tran tap_first when v(tap0_a)=$&half rise=1
meas tran tap_last when v(tap16_a)=$&half rise=1
let delta_ps = (tap_last - tap_first) / 16 * 1e12

* ramp slope from the quiet copy, second and third conversions
meas tran r_low when v(r_out_q)=$&half rise=2
meas tran f_low when v(f_out_q)=$&half rise=2
meas tran r_high when v(r_out_q)=$&half rise=3
meas tran f_high when v(f_out_q)=$&half rise=3
let s_v_per_ns = (vin_high_c - vin_low_c) / ((f_high - r_high) - (f_low - r_low)) * 1e-9
let full_scale_ratio = 16 * delta_ps * 1e-3 * s_v_per_ns / (0.222 * vdd_c)

* f crossing, active against quiet; the second conversion has no line activity in either copy
meas tran f_active when v(f_out_a)=$&half rise=3
meas tran f_quiet when v(f_out_q)=$&half rise=3
meas tran f_active_idle when v(f_out_a)=$&half rise=2
meas tran f_quiet_idle when v(f_out_q)=$&half rise=2
meas tran ramp_start when v(f_in_a)=$&half rise=3
let kick_ps = abs(f_active - f_quiet) * 1e12

* peak difference between the copies on the line's pin and on the ramp sources' gate
let line_pin_kick_uv = vecmax(abs(v(ib_line_a) - v(ib_line_q))) * 1e6
let vtc_vbp_kick_uv = vecmax(abs(v(xvtc_a.vbp) - v(xvtc_q.vbp))) * 1e6
let kick_floor_ps = abs(f_active_idle - f_quiet_idle) * 1e12

* the whole line must switch between the f start and its crossing
let overlap_ns = (f_active - tap_last) * 1e9
let ramp_before_ns = (tap_first - ramp_start) * 1e9

echo "delta_ps = $&delta_ps"
echo "s_v_per_ns = $&s_v_per_ns"
echo "full_scale_ratio = $&full_scale_ratio"
echo "kick_ps = $&kick_ps"
echo "kick_floor_ps = $&kick_floor_ps"
echo "line_pin_kick_uv = $&line_pin_kick_uv"
echo "vtc_vbp_kick_uv = $&vtc_vbp_kick_uv"
echo "line_done_before_f_ns = $&overlap_ns"
echo "f_start_before_tap0_ns = $&ramp_before_ns"
quit
.endc
.end
