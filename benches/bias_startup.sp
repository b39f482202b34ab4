bias start-up after supply ramp and power-down release

.param t_ramp=1u t_release=1.5u t_final=4.5u

* SUPPLIES
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vload vload 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vssa vssa 0 0

* POWER-DOWN
vpd pd_src 0 pwl(0 0 {t_ramp} {vddd} {t_release} {vddd} {t_release+100p} 0)
rpd pd_src pd_in 500
xpdbuf pd_in 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

xdut vdda vssa pd ib_ramp ib_line ib_ed bias

* LOADS
* The loads have their own copy of vdda, so that i(vdda) is the bias alone.
xlr lr lr vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdr lr vload 50f
vsr lr ib_ramp 0
xll ll ll vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdl ll vload 50f
vsl ll ib_line 0
xle le le vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cde le vload 50f
vse le ib_ed 0

* CURRENTS IN UA
* The band check runs on hline_hi, which is held far above the band until the release,
* so its last crossing of the upper edge always exists even when the current never overshoots.
hramp ramp_ua 0 vsr 1e6
hline line_ua 0 vsl 1e6
hed ed_ua 0 vse 1e6
bline_hi line_hi 0 v = v(line_ua) + (time < {t_release} ? 1e3 : 0)

* Trapezoidal integration leaves supply currents ringing once the step grows, so gear is used.
.option method=gear
.tran 0.5n {t_final+20n}

.meas tran i_line_ua find v(line_ua) at={t_final}
.meas tran i_ramp_ua find v(ramp_ua) at={t_final}
.meas tran i_ed_ua find v(ed_ua) at={t_final}

* SETTLING
* The band edges depend on the final current, so the crossings are taken here.
* A bias that never starts reads 1e6 ns.
.csparam t_final={t_final}
.csparam pd_half={vddd/2}
.control
run
meas tran pd_fall when v(pd)=$&pd_half fall=1
meas tran line_end find v(line_ua) at=$&t_final
let band_high = 1.02 * line_end
let band_low = 0.98 * line_end
meas tran high_last when v(line_hi)=$&band_high cross=last
meas tran low_last when v(line_ua)=$&band_low cross=last
let settle = (low_last - pd_fall) * 1e9
if high_last > low_last
  let settle = (high_last - pd_fall) * 1e9
end
if line_end < 1
  let settle = 1e6
end
echo "t_settle_ns = $&settle"
meas tran supply_avg avg i(vdda) from=4.3u to=4.5u
let bias_ua = -supply_avg * 1e6
echo "i_bias_ua = $&bias_ua"
quit
.endc
.end
