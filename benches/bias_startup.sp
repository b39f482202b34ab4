bias start-up into the real blocks, two power-down releases

.param t_ramp=1u t_release1=1.2u t_sleep=2.7u t_release2=3.2u t_final=4.7u

* SUPPLIES
* The bias has its own copy of vdda, so that its supply current is the bias alone.
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vbias vdda_bias 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vssa vssa 0 0

* POWER-DOWN AND RESET
* pd is high while the supplies ramp, falls, rises again for 500 ns and falls a second time.
* rst follows pd and is released 20 ns after it, as the wake-up sequencer does.
vpd pd_src 0 pwl(0 0 {t_ramp} {vddd} {t_release1} {vddd} {t_release1+100p} 0 {t_sleep} 0 {t_sleep+100p} {vddd} {t_release2} {vddd} {t_release2+100p} 0)
rpd pd_src pd_in 500
xpdbuf pd_in 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 {t_ramp} {vddd} {t_release1+20n} {vddd} {t_release1+20.1n} 0 {t_sleep} 0 {t_sleep+100p} {vddd} {t_release2+20n} {vddd} {t_release2+20.1n} 0)
rrst rst_src rst_in 500
xrstbuf rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* QUIET INPUTS
vlo lo_src 0 0
rlo lo_src lo 500
vhi hi_src 0 pwl(0 0 {t_ramp} {vdd})
rhi hi_src hi 500
vin vin_src 0 {0.15 + 0.111*vdd}
rvin vin_src vin 200
vref vref_src 0 0.15
rvref vref_src vref 200

* BIAS
* Zero-volt sources in series with the pins read the branch currents.
xbias vdda_bias vssa pd pin_ramp pin_line pin_ed bias
vsense_ramp ib_ramp pin_ramp 0
vsense_line ib_line pin_line 0
vsense_ed ib_ed pin_ed 0

* BLOCKS
xvtc vdda vssa ib_ramp rst pd lo lo vin vref r_out f_out vtc
xline vdda vssa ib_line rst pd lo lo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ line_end lo replica_out delay_array
*                                             c3 c2 c1 c0 g7 g6 g5 g4 g3 g2 g1 g0
xexcess vdda vssa ib_ed rst pd lo lo lo lo lo hi hi lo hi hi lo lo lo lo lo r_out_e f_out_e excess_delay

* LOADS
xload_r r_out 0 0 vdda vdda load_r sky130_fd_sc_hd__inv_1
xload_f f_out 0 0 vdda vdda load_f sky130_fd_sc_hd__inv_1
xload_re r_out_e 0 0 vdda vdda load_re sky130_fd_sc_hd__inv_1
xload_fe f_out_e 0 0 vdda vdda load_fe sky130_fd_sc_hd__inv_1
xload_end line_end 0 0 vdda vdda load_end sky130_fd_sc_hd__inv_1
xload_rep replica_out 0 0 vdda vdda load_rep sky130_fd_sc_hd__inv_1

* Trapezoidal integration leaves supply currents ringing once the step grows, so gear is used.
.option method=gear
.option klu
.tran 1n {t_final} 0 20n

* SETTLING
* Each net is judged on its gate-source voltage, within 2% of its value at the end of its release
* window, and both releases must end at the same value within that band. A net that never comes up,
* or differs between the two releases, reads 1e6 ns.
.csparam t_release1={t_release1}
.csparam t_sleep={t_sleep}
.csparam t_release2={t_release2}
.csparam t_final={t_final}
.save v(vdda) v(pd) i(vbias) i(vsense_ramp) i(vsense_line) i(vsense_ed)
.save v(xline.vbn) v(xline.vbp) v(xvtc.vbp) v(xvtc.vbt) v(xvtc.nb) v(xvtc.vc) v(xexcess.vbn_a) v(xexcess.vbn_b)
.control
run
let line_vbn = v(xline.vbn)
let line_vbp = v(vdda) - v(xline.vbp)
let vtc_vbp = v(vdda) - v(xvtc.vbp)
let vtc_vbt = v(vdda) - v(xvtc.vbt)
let vtc_nb = v(xvtc.nb)
let vtc_vc = v(xvtc.vc)
let ed_vbn_a = v(xexcess.vbn_a)
let ed_vbn_b = v(xexcess.vbn_b)
let ramp_ua = i(vsense_ramp) * 1e6
let line_ua = i(vsense_line) * 1e6
let ed_ua = i(vsense_ed) * 1e6

let end1 = (time gt t_sleep - 50n) * (time le t_sleep)
let end2 = (time gt t_final - 50n) * (time le t_final)
let window1 = (time ge t_release1) * (time le t_sleep)
let window2 = (time ge t_release2) * (time le t_final)
let worst = 0

* gate nets in V and branch currents in uA, both dead below 0.15
foreach net line_vbn line_vbp vtc_vbp vtc_vbt vtc_nb vtc_vc ed_vbn_a ed_vbn_b ramp_ua line_ua ed_ua
  let g = $net
  let final1 = mean(g * end1) / mean(end1)
  let final2 = mean(g * end2) / mean(end2)
  let out1 = (abs(g - final1) gt 0.02 * abs(final1)) * window1
  let out2 = (abs(g - final2) gt 0.02 * abs(final2)) * window2
  let settle = (vecmax(out1 * time) - t_release1) * 1e9
  let settle2 = (vecmax(out2 * time) - t_release2) * 1e9
  if settle2 > settle
    let settle = settle2
  end
  if settle < 0
    let settle = 0
  end
  if final2 < 0.15
    let settle = 1e6
  end
  if abs(final1 - final2) > 0.02 * abs(final2)
    let settle = 1e6
  end
  echo "t_{$net}_ns = $&settle"
  if settle > worst
    let worst = settle
  end
end
echo "t_settle_ns = $&worst"

let i_ramp_ua = mean(ramp_ua * end2) / mean(end2)
let i_line_ua = mean(line_ua * end2) / mean(end2)
let i_ed_ua = mean(ed_ua * end2) / mean(end2)
let supply = -i(vbias) * 1e6
let i_bias_ua = mean(supply * end2) / mean(end2)
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_line_ua = $&i_line_ua"
echo "i_ed_ua = $&i_ed_ua"
echo "i_bias_ua = $&i_bias_ua"
quit
.endc
.end
