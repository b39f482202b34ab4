vtc linearity over the input span

* SUPPLIES
vdda vdda 0 {vdd}
vmid vdda_mid 0 {vdd}
vssa vssa 0 0

* START PULSES AND RESET
vstart start_src 0 pulse(0 {vdd} 5n 100p 100p 2n 20n)
rr start_src r_drv 500
rf start_src f_drv 500
xbr r_drv 0 0 vdda vdda r_in sky130_fd_sc_hd__buf_4
xbf f_drv 0 0 vdda vdda f_in sky130_fd_sc_hd__buf_4
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst_drv 500
xbrst rst_drv 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
vref vref_src 0 0.15

* CONVERTERS
* Each converter has its own bias cell on vdda; the branches it does not use sink from vdda.
* Seven inputs evenly over 1 to 15 LSB of the span. The fourth runs from its own supply for the current.
vin1 vin1_src 0 {0.15 + 0.06250000*0.222*vdd}
rin1 vin1_src vin1 200
rref1 vref_src vref1 200
xbias1 vdda vssa 0 ib1 vdda vdda bias
x1 vdda vssa ib1 rst 0 r_in f_in vin1 vref1 r_out1 f_out1 vtc
xlr1 r_out1 0 0 vdda vdda r_load1 sky130_fd_sc_hd__inv_1
xlf1 f_out1 0 0 vdda vdda f_load1 sky130_fd_sc_hd__inv_1
cw_r1 r_out1 0 10f $ wire estimate
cw_f1 f_out1 0 10f $ wire estimate

vin2 vin2_src 0 {0.15 + 0.20833333*0.222*vdd}
rin2 vin2_src vin2 200
rref2 vref_src vref2 200
xbias2 vdda vssa 0 ib2 vdda vdda bias
x2 vdda vssa ib2 rst 0 r_in f_in vin2 vref2 r_out2 f_out2 vtc
xlr2 r_out2 0 0 vdda vdda r_load2 sky130_fd_sc_hd__inv_1
xlf2 f_out2 0 0 vdda vdda f_load2 sky130_fd_sc_hd__inv_1
cw_r2 r_out2 0 10f $ wire estimate
cw_f2 f_out2 0 10f $ wire estimate

vin3 vin3_src 0 {0.15 + 0.35416667*0.222*vdd}
rin3 vin3_src vin3 200
rref3 vref_src vref3 200
xbias3 vdda vssa 0 ib3 vdda vdda bias
x3 vdda vssa ib3 rst 0 r_in f_in vin3 vref3 r_out3 f_out3 vtc
xlr3 r_out3 0 0 vdda vdda r_load3 sky130_fd_sc_hd__inv_1
xlf3 f_out3 0 0 vdda vdda f_load3 sky130_fd_sc_hd__inv_1
cw_r3 r_out3 0 10f $ wire estimate
cw_f3 f_out3 0 10f $ wire estimate

vin4 vin4_src 0 {0.15 + 0.50000000*0.222*vdd}
rin4 vin4_src vin4 200
rref4 vref_src vref4 200
xbias4 vdda vssa 0 ib4 vdda vdda bias
x4 vdda_mid vssa ib4 rst 0 r_in f_in vin4 vref4 r_out4 f_out4 vtc
xlr4 r_out4 0 0 vdda vdda r_load4 sky130_fd_sc_hd__inv_1
xlf4 f_out4 0 0 vdda vdda f_load4 sky130_fd_sc_hd__inv_1
cw_r4 r_out4 0 10f $ wire estimate
cw_f4 f_out4 0 10f $ wire estimate

vin5 vin5_src 0 {0.15 + 0.64583333*0.222*vdd}
rin5 vin5_src vin5 200
rref5 vref_src vref5 200
xbias5 vdda vssa 0 ib5 vdda vdda bias
x5 vdda vssa ib5 rst 0 r_in f_in vin5 vref5 r_out5 f_out5 vtc
xlr5 r_out5 0 0 vdda vdda r_load5 sky130_fd_sc_hd__inv_1
xlf5 f_out5 0 0 vdda vdda f_load5 sky130_fd_sc_hd__inv_1
cw_r5 r_out5 0 10f $ wire estimate
cw_f5 f_out5 0 10f $ wire estimate

vin6 vin6_src 0 {0.15 + 0.79166667*0.222*vdd}
rin6 vin6_src vin6 200
rref6 vref_src vref6 200
xbias6 vdda vssa 0 ib6 vdda vdda bias
x6 vdda vssa ib6 rst 0 r_in f_in vin6 vref6 r_out6 f_out6 vtc
xlr6 r_out6 0 0 vdda vdda r_load6 sky130_fd_sc_hd__inv_1
xlf6 f_out6 0 0 vdda vdda f_load6 sky130_fd_sc_hd__inv_1
cw_r6 r_out6 0 10f $ wire estimate
cw_f6 f_out6 0 10f $ wire estimate

vin7 vin7_src 0 {0.15 + 0.93750000*0.222*vdd}
rin7 vin7_src vin7 200
rref7 vref_src vref7 200
xbias7 vdda vssa 0 ib7 vdda vdda bias
x7 vdda vssa ib7 rst 0 r_in f_in vin7 vref7 r_out7 f_out7 vtc
xlr7 r_out7 0 0 vdda vdda r_load7 sky130_fd_sc_hd__inv_1
xlf7 f_out7 0 0 vdda vdda f_load7 sky130_fd_sc_hd__inv_1
cw_r7 r_out7 0 10f $ wire estimate
cw_f7 f_out7 0 10f $ wire estimate

* The span's top plus 50 mV, for the tail headroom.
vin8 vin8_src 0 {0.15 + 0.222*vdd + 0.05}
rin8 vin8_src vin8 200
rref8 vref_src vref8 200
xbias8 vdda vssa 0 ib8 vdda vdda bias
x8 vdda vssa ib8 rst 0 r_in f_in vin8 vref8 r_out8 f_out8 vtc
xlr8 r_out8 0 0 vdda vdda r_load8 sky130_fd_sc_hd__inv_1
xlf8 f_out8 0 0 vdda vdda f_load8 sky130_fd_sc_hd__inv_1
cw_r8 r_out8 0 10f $ wire estimate
cw_f8 f_out8 0 10f $ wire estimate

* READY TIME
* At 15 LSB, the r half starts again 12.5 ns and the f half 17.5 ns after its first start, which leaves
* each half less than 12 ns from its output to the next start at every corner.
vstart_r9 start_r9 0 pulse(0 {vdd} 5n 100p 100p 2n 12.5n)
vstart_f9 start_f9 0 pulse(0 {vdd} 5n 100p 100p 2n 17.5n)
rr9 start_r9 r_drv9 500
rf9 start_f9 f_drv9 500
xbr9 r_drv9 0 0 vdda vdda r_in9 sky130_fd_sc_hd__buf_4
xbf9 f_drv9 0 0 vdda vdda f_in9 sky130_fd_sc_hd__buf_4
vin9 vin9_src 0 {0.15 + 0.93750000*0.222*vdd}
rin9 vin9_src vin9 200
rref9 vref_src vref9 200
xbias9 vdda vssa 0 ib9 vdda vdda bias
x9 vdda vssa ib9 rst 0 r_in9 f_in9 vin9 vref9 r_out9 f_out9 vtc
xlr9 r_out9 0 0 vdda vdda r_load9 sky130_fd_sc_hd__inv_1
xlf9 f_out9 0 0 vdda vdda f_load9 sky130_fd_sc_hd__inv_1
cw_r9 r_out9 0 10f $ wire estimate
cw_f9 f_out9 0 10f $ wire estimate

.option method=gear reltol=1e-4 klu
.tran 5p 45n 0 10p

* FIT
* The second conversion is measured, and the current is averaged over one period from 15 ns.
.csparam vdd_c={vdd}
.save v(r_out1) v(r_out2) v(r_out3) v(r_out4) v(r_out5) v(r_out6) v(r_out7) v(r_out8) v(r_out9)
.save v(f_out1) v(f_out2) v(f_out3) v(f_out4) v(f_out5) v(f_out6) v(f_out7) v(f_out8) v(f_out9)
.save v(r_in) v(r_in9) v(f_in9) v(x8.xf.xdet.cs) i(vmid) @m.x8.xf.xdet.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.control
run
let half = vdd_c / 2
let vin = vector(7)
let width = vector(7)
foreach n 1 2 3 4 5 6 7
  meas tran rise_r when v(r_out$n)=$&half rise=2
  meas tran rise_f when v(f_out$n)=$&half rise=2
  let vin[$n - 1] = 0.15 + (1 + 7 / 3 * ($n - 1)) / 16 * 0.222 * vdd_c
  let width[$n - 1] = (rise_f - rise_r) * 1e9
end
let mean_x = mean(vin)
let mean_y = mean(width)
let slope = mean((vin - mean_x) * (width - mean_y)) / mean((vin - mean_x) * (vin - mean_x))
let deviation = width - (mean_y + slope * (vin - mean_x))
let lin = vecmax(abs(deviation)) * 1000
let s_fit = 1 / slope
let full_scale = 0.222 * vdd_c * slope
echo "lin_err_ps = $&lin"
echo "s_v_per_ns = $&s_fit"
echo "fs_width_ns = $&full_scale"

meas tran tail_rise when v(f_out8)=$&half rise=2
meas tran tail_source find v(x8.xf.xdet.cs) at=$&tail_rise
meas tran tail_vdsat find @m.x8.xf.xdet.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tail_rise
let margin = (vdd_c - tail_source - abs(tail_vdsat)) * 1000
echo "tail_margin_mv = $&margin"

meas tran mid_supply avg i(vmid) from=15n to=35n
let current = -mid_supply * 1e6
echo "i_vtc_ua = $&current"

meas tran r_rise when v(r_out4)=$&half rise=2
meas tran r_fall when v(r_out4)=$&half fall=2
meas tran f_rise when v(f_out4)=$&half rise=2
meas tran f_fall when v(f_out4)=$&half fall=2
let r_pulse = (r_fall - r_rise) * 1e9
let f_pulse = (f_fall - f_rise) * 1e9
echo "r_pulse_ns = $&r_pulse"
echo "f_pulse_ns = $&f_pulse"

* READY
* The change from the first to the second conversion of the last converter is compared with the same
* change in the seventh, which differs only in the gap before its second start.
meas tran r_start1 when v(r_in9)=$&half rise=1
meas tran r_start2 when v(r_in9)=$&half rise=2
meas tran f_start1 when v(f_in9)=$&half rise=1
meas tran f_start2 when v(f_in9)=$&half rise=2
meas tran ready_r1 when v(r_out9)=$&half rise=1
meas tran ready_r2 when v(r_out9)=$&half rise=2
meas tran ready_f1 when v(f_out9)=$&half rise=1
meas tran ready_f2 when v(f_out9)=$&half rise=2
meas tran start1 when v(r_in)=$&half rise=1
meas tran start2 when v(r_in)=$&half rise=2
meas tran late_r1 when v(r_out7)=$&half rise=1
meas tran late_r2 when v(r_out7)=$&half rise=2
meas tran late_f1 when v(f_out7)=$&half rise=1
meas tran late_f2 when v(f_out7)=$&half rise=2
let ready = vector(4)
let ready[0] = abs((ready_r2 - r_start2) - (ready_r1 - r_start1) - (late_r2 - start2) + (late_r1 - start1)) * 1e12
let ready[1] = abs((ready_f2 - f_start2) - (ready_f1 - f_start1) - (late_f2 - start2) + (late_f1 - start1)) * 1e12
let ready[2] = (r_start2 - ready_r1) * 1e9
let ready[3] = (f_start2 - ready_f1) * 1e9
let ready_error = vecmax(ready[0, 1])
let ready_window = vecmax(ready[2, 3])
echo "ready_err_ps = $&ready_error"
echo "ready_ns = $&ready_window"
quit
.endc
.end
